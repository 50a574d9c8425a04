# cumdelay

cumdelay characterises sky130 hd logic cells at sub-threshold and nominal supplies and
models their delay distributions with the inverse Gaussian (IG). It runs ngspice 45 in
batch mode on the kit's own device models and cell netlists, writes Liberty libraries
(NLDM tables of the nominal device, with LVF early and late sigma at 0.3 V) that OpenSTA
and Yosys read, and writes an IG parameter file beside each library with the Monte Carlo
fits. A table-driven transient solver replays the ngspice samples and runs the same
recorded draws at every grid point, which gives the LVF tables and a second library of
mean delays and slews.

## 1. Commands

Two commands do all set-up on a fresh machine. The first runs the main job on the
embedded default (inv_2 and nand2_1 at `tt_025C_0v30`, 50 mismatch samples) and writes
`build/lib/cumdelay__tt_025C_0v30.lib`, its IG file and the mean library
`build/lib/cumdelay__tt_025C_0v30_mean.lib`. The second runs the tests.

    cargo run --release -p cumdelay -- flow
    cargo test --release --workspace

The 1.8 V library, whose starting axes are the index values of the kit's own
`tt_025C_1v80` tables, is written by `cargo run --release -p cumdelay -- flow --corner
tt_025C_1v80`. That corner has no Monte Carlo yet, so it gets no IG file.

The default configuration, `config/cumdelay.toml`, holds the CI cells (inv_2 and
nand2_1). The release run adds and2_4, maj3_1, xor3_1, fa_2 and the kit's buffer buf_2
(without a buffer Yosys's `abc -liberty` refuses the library) through `config/release.toml`,
which includes the default one. It runs in steps that each commit their fitted results under
`lib/release/CORNER/`, one gzip-compressed JSON file per step and cell
(`STEP_CELL.json.gz`), so that a new machine resumes from what is committed:

    cargo run --release -p cumdelay -- --config config/release.toml release --samples 200
    cargo run --release -p cumdelay -- --config config/release.toml lib

The steps are `nominal` (the nominal tables, pin capacitance over the whole swing and
leakage), `pins` (the pin capacitances that Liberty takes, below), `reference` (the
reference point of every arc at seeds 1 to 200 on both engines with the fits, the CI fit's
figures against seeds 51 to 200, and the solver's 2,000 recorded draws), `grid` (the solver's
statistics at every grid point, for a cell with no failed reference sample only) and `mean`
(ngspice's means at the points of `tests/cases/mean/release_CORNER.toml`); `--step` and
`--cell` pick some, `--status` lists each file's state, and `--report` writes the report of
the step files (`reports/release_0v30.md`: each step's cost, the reference points with all four
families and their failure counts, the CI fit against seeds 51 to 200, the grids and the mean
steps). A grid step too long for one sitting runs in parts over some of a cell's arcs each,
`--step grid --cell CELL --arc LABEL ...`; each part is committed as
`grid_CELL.LABEL+LABEL.json.gz`, and when every arc is in a current part the parts are merged
into the cell's grid step and removed. `--repack` rewrites step files of the first, plain
JSON layout as compressed ones with the same fields and keys. Each file carries a key that
hashes everything its step read: the cell and corner settings, the seed list, the step files
it needs, the device table and draw record keys, and the source of the crates and decks that
compute it. A step whose file carries the key the build computes is not run again.
`cumdelay lib` on this configuration simulates nothing: it refuses a file with another key,
which must then stand on `signoff/pending`, and writes the nominal library with LVF, its IG
file and the mean library from the step files into the build folder, with the LVF check in
OpenSTA, the mean check against the committed means, OpenSTA's read of both libraries and
Yosys's mapping of a 4-bit adder. A cell with a failed sample, or whose shifted IG misses 0.05
at a grid point, is left out of both libraries and stands on `signoff/pending`; a library left
without a buffer cannot be mapped by Yosys, and the mapping then stands there too. These are
build outputs and are not committed. The assembly
replaces the build folder's `char`, `pins`, `mc`, `fit` and `stats` results of the corner with those of
the step files, so CI gives it a folder of its own, `build/release/`. The library is judged by `signoff run
signoff/cumdelay_0v30_release.toml`. Each output's function is taken from the cell's
transistors, and every arc is kept per side state.

Every Monte Carlo sample runs an operating point at each input vector of its arc beside
its transient, on both engines. Each output edge is then switched, slow (right-censored at
its window after the window doublings) or failed (its DC output on the wrong side of a slew
threshold, a logic failure with no delay). Failures are reported per arc and edge as k of n
with a 95% Clopper-Pearson interval. The model written to the library and the IG file is the
shifted IG (location, mean and shape by maximum likelihood), fitted beside the plain IG, the
lognormal and the normal. A cell with a failed sample on any edge is left out of that
corner's libraries and stands on `signoff/pending` under signoff's key for a missing cell.

The flow is split into subcommands, which read and write `build/`:

| subcommand | reads | writes |
|---|---|---|
| `cumdelay char` | kit models and netlists | nominal tables, pin capacitance over the whole swing (the reference load's measure) and leakage in `build/char/CORNER/` |
| `cumdelay pins` | kit models and netlists | each input's rise and fall capacitance at its cell's output crossing, which Liberty takes, in `build/pins/CORNER/` |
| `cumdelay mc` | `build/char/` | mismatch samples at each arc's reference point in `build/mc/CORNER/` |
| `cumdelay fit` | `build/mc/` | shifted IG, plain IG, lognormal and normal fits with their CDF figures and failure counts in `build/fit/CORNER/` |
| `cumdelay stats` | `build/char/`, `build/mc/`, device tables | the solver's shifted IG at every grid point from the recorded draws, the axes refined on the mean surface, and at each reference point on 2,000 recorded draws, in `build/stats/CORNER/` |
| `cumdelay lib` | all of the above (pin capacitances from `build/pins/`), the kit's hd Liberty header | `build/lib/cumdelay__CORNER.lib` with LVF, and `.ig.json` |
| `cumdelay mean` | `build/char/`, `build/stats/` | the mean library `build/lib/cumdelay__CORNER_mean.lib`; with `--check`, ngspice at `tests/cases/mean/` against it |
| `cumdelay lvf` | the written library, `build/mc/`, `build/stats/` | OpenSTA's early and late delays (`sta/lvf_check.tcl`) against the shifted IG's quantiles, the check that `cumdelay lib` runs, again with a report |
| `cumdelay report` | `build/fit/` | a markdown report |
| `cumdelay distributions` | `build/mc/`, `build/fit/`, `build/stats/` and both checks | the report of paired replays, both engines' fits, grid statistics and speed |
| `cumdelay compare` | signoff's `models/reference.CORNER.csv` | a markdown comparison with the kit's tables |

The table-driven solver has its own subcommands, given in the table below.

| subcommand | reads | writes |
|---|---|---|
| `cumdelay tables` | kit models, the cells' device sizes | device tables in `build/cache/tables/`; with `--check`, their errors against ngspice operating points |
| `cumdelay char --engine solver` | device tables | the arcs' nominal tables from the solver in `build/char_solver/CORNER/` |
| `cumdelay proof` | `build/char/`, device tables, `tests/cases/proof/` | the solver against ngspice at points off every grid and on a 7 inv_2 chain |
| `cumdelay speed` | `build/char/`, device tables | one transient per engine on the same stimulus and draw, ngspice batched 20 to a deck, with the solver's time by part, in `reports/solver_speed.md` |
| `cumdelay delvto` | kit models | mismatch `delvto` statistics per device size |
| `cumdelay table-4-4` | `build/char/` (inv_2's pin capacitance) | Monte Carlo and fits of the reference deliverable's Table 4-4 transitions of xor3_1 and maj3_1 |
| `cumdelay chain` | kit models and netlists, device tables, the committed chain steps | chain Monte Carlo on ngspice and the solver, the paired replay and the solver's fits, in `build/chain/CORNER/`, and each chain's verdict against its committed ngspice reference; with `--report`, a markdown report and an SVG plot per chain and input edge in the folder of the same name |
| `cumdelay release` | kit models and netlists, device tables, the committed step files | the release run's step files in `lib/release/CORNER/`, each step run only where its file is missing or stale, the chain steps (`--step chain`) among them |
| `cumdelay paths` | the corner's library (or `--library`), kit models and netlists, `build/chain/` where the library has LVF, with `--cases` a file of `tests/cases/paths/` | each chain's Verilog netlist timed in OpenSTA (`sta/chain_path.tcl`) against ngspice's nominal chain at the reference ramp and at each input transition of the cases, and OpenSTA's POCV arrivals beside the chain Monte Carlo's and the composed IG's quantiles, in `build/paths/CORNER/` |
| `cumdelay static` | kit models and netlists | the DC output of every input vector at the nine low-voltage corners, nominal and at seeds 1 to 200, in `build/static/static_failures.json`; with `--report`, the static failure table |

The chains of the composition study are listed as `[[chain]]` entries of the configuration:
7 inv_2, 5 and2_4 driven through A with B held high, and a 4-bit fa_2 ripple adder driven
through its carry with A = 1 and B = 0 at every bit and each SUM loaded by one inv_2. Each
stage is loaded by the next and the last by one more stage of the same cell.

Each chain's verdict is judged against 200 ngspice samples of the whole chain, which the
release run's chain step commits for each chain and corner:

    cargo run --release -p cumdelay -- --config config/release.toml release --corner tt_025C_0v30 --step chain --chain inv_2x7 --samples 200

The step commits, under `lib/release/CORNER/`, the crossing time of every stage output on both
input edges with each sample's outcome at seeds 1 to 200 (`chain_NAME.seeds_FIRST-LAST.json.gz`,
keyed by what ngspice read: the decks, the netlists, the kit's files, the ngspice version and
the seeds), and the plain IG at every output of 1,000 solver samples from the kit's recorded
draws (`chain_NAME.json.gz`, keyed as the other steps). A long chain runs its ngspice samples
in seed blocks, `--block FIRST-LAST` each, and the step is complete when every seed of 1 to
200 lies in a current block. `--status` prints each file's state.

`cumdelay chain` judges every chain it is given against that reference, recomputing every fit,
prediction and figure from the committed files. The deciding prediction is the deliverable's
linear rule on the increments of the solver's short chain (ceil(n/2) and at least 3 outputs),
judged at the last output by the average CDF deviation, failures as the CDF's defect, and
gated at 0.05. The solver's own plain IG at the last output is the second fit, gated at 0.05
against the same samples. The same rule on the ngspice samples' own increments (the
deliverable's form, judged in sample), the variance-additive and shifted-IG rules and every
figure against the solver's samples are printed beside. A chain given by `--chain` runs here
on both engines: 50 batched ngspice samples with their outcomes, the solver's replay of them
(each stage output's crossing time within 10% of ngspice's, an accuracy gate), 1,000 fresh
solver samples in place of the committed solver part, and a regression check, the solver's
prediction against those samples gated at 0.05. `--committed` judges every other chain from
its committed step alone, simulating nothing. A chain edge whose verdict misses must stand on
`signoff/pending` as `cumdelay:chains:NAME/CORNER/EDGE` (EDGE the input's, `rise` or `fall`)
with its figures, and a stale or incomplete chain step as
`cumdelay:release_steps:CORNER/chain_NAME`. CI runs the 7 inv_2 chain at 0.3 V (with the other
two chains from their committed steps) and at 1.8 V. The chain reports are written by

    cargo run --release -p cumdelay -- chain --chain inv_2x7 --committed --report reports/chains_0v30.md
    cargo run --release -p cumdelay -- chain --corner tt_025C_1v80 --chain inv_2x7 --report reports/chains_1v80.md

`cumdelay paths` times each chain as a path in OpenSTA with the corner's nominal library: a
Verilog netlist of the chain (its input and last stage output on ports, the extra load stage
inside), the input transition of the reference ramp and each one that `--cases` lists
(`tests/cases/paths/CORNER.toml`, which CI passes: the rest of the transition axis, to 1 ms at
0.3 V and to the 1.5 ns max_transition at 1.8 V), and the arrival at the last output on each
input edge against ngspice's nominal run of the same chain, within 10% (an accuracy gate). Where the library has LVF, OpenSTA runs again in POCV normal mode at quantile 3, and
its early and late arrivals are printed beside the chain Monte Carlo's quantiles at Phi(-3)
and Phi(3) and the composed IG's. A chain whose cells the library does not hold has no path
to time and stands on `signoff/pending`.

A cases file also lists paths of mixed cells as `[[path]]` entries, timed in the same way at
the reference ramp and at their own transitions. Each stage is a single-output cell entered
through one pin (`stages`, as `CELL.PIN`) with its other inputs tied to `side`, `fanout` hangs
further inputs with open outputs on a stage's output, and `load` is the input that the last
stage drives. A class of such paths may take a wider bound than 10%, at most 20%, which its
entry gives as `bound` with the measured `reason`, and the report prints both. The 0.3 V file
holds the seven-stage inv_2 and nand2_1 path whose third stage drives a fanout of three.

Each input's capacitance in Liberty (`rise_capacitance` and `fall_capacitance`, with
`capacitance` their mean) is the charge that the pin draws from the start of its edge until its
cell's output crosses the delay threshold, over the voltage that the pin has moved by then
(`cumdelay pins`, `crates/cumdelay/src/pins.rs`: a ramp of the reference transition, the output
unloaded, side inputs sensitising). What a gate draws after its own output has crossed, the rest
of its Miller charge, changes no arrival on a path, and before its driver's crossing it draws
less than its charge over the whole swing. That whole-swing charge (`cumdelay char`) stays the
measure of the reference load, four inv_2 inputs, and signoff compares the Liberty capacitance
with it within its factor of 1.35. In `reports/paths_1v80.md` and `reports/paths_0v30.md` the
7 inv_2 chain agrees with ngspice within -0.56% to +4.75% at 1.8 V (the worst at 1.5 ns) and
-6.01% to +1.32% at 0.3 V (the worst at 1 us), over the reference ramp and every transition of
the cases.

`cumdelay static` starts the switching-probability study. At each of the nine low-voltage
corners (0.25, 0.3 and 0.35 V at -40, 25 and 125 C, each with the settings of `tt_025C_0v30`)
it takes one operating point of every input vector of every configured cell, under the
nominal section and under the mismatch section at seeds 1 to N (`--samples`, 200 by default,
100 seeds to a deck). An output on the wrong side of its slew threshold fails the seed, and a
cell whose nominal output lies more than signoff's 10% of the supply from its rail is left
out at that corner. The release configuration's run is committed as
`reports/static_failures.md`:

    cargo run --release -p cumdelay -- --config config/release.toml --jobs 2 static --report reports/static_failures.md

`--corner` selects a corner of `config/cumdelay.toml`, `--samples` the seed count and
`--jobs` the number of parallel ngspice runs. Every ngspice result is cached under
`build/cache/` by the hash of its deck text, so a repeated run simulates nothing again.

## 2. Required tools

| tool | use |
|---|---|
| ngspice 45 | every simulation, in batch mode with one thread per run |
| the sky130A kit in `$PDK_ROOT` | `libs.tech/combined/sky130.lib.spice`, the hd SPICE netlists, LEF and the shipped `tt_025C_1v80` Liberty header |
| Rust (cargo) | the `cumdelay` program |
| OpenSTA (`sta`) and Yosys | read the written Liberty in the tests |
| `signoff` | the project's sign-off of every library |

`signoff run signoff/cumdelay_0v30.toml` (and `cumdelay_1v80.toml`) re-simulates the
written library and judges it. signoff re-simulates the nominal device only, so the mean
library is in no signoff configuration; its own checks are `cumdelay mean --check` and an
OpenSTA and Yosys test of the committed sample. `.ci/run` runs the tests, the table check
of the configured cells' device sizes, both flows (whose `lib` step runs the LVF check), the
mean check, the solver proof, the 7 inv_2 chain at 0.3 V and 1.8 V with every chain's verdict
recomputed from its committed chain step, the timed paths at both
corners at every input transition of `tests/cases/paths/`, the release libraries assembled from the committed step files (with the and2_4 chain
timed on them), and signoff on both CI configurations.
Only a run whose last line is SIGNOFF PASS is signed off. `signoff/pending` lists every
figure, cell, corner, study and fault of the specification that is not met or not built
yet, and CI prints it.

## 3. Crates

Every crate named by the specification is served by the crate registry: clap, nom,
rayon, serde, serde_json and nalgebra (the solver's dense LU). The workspace also uses
rsparse (the solver's sparse LU above 40 unknowns), sha2 (deck keys), toml (configuration)
and libm (the error function, so that fitted figures are the same on every machine), and
plotters with its SVG backend alone (the chain plots).

## 4. Layout

| path | contents |
|---|---|
| `crates/spice` | kit subcircuit reader (nom) and deck templates |
| `crates/ngspice` | batch runner, output parser, deck-key cache |
| `crates/devtab` | device sweeps, table files, cubic lookup, table check |
| `crates/solver` | modified nodal analysis transient with trapezoidal charge integration |
| `crates/charz` | measurements, arcs, grids, pin capacitance over the swing, leakage, Monte Carlo, both engines |
| `crates/stats` | shifted and plain IG, normal and lognormal fits, CDF figures, sampling floors, Clopper-Pearson intervals |
| `crates/liberty` | Liberty reader and writer, IG file |
| `crates/cumdelay` | the command-line program |
| `decks/` | SPICE deck templates |
| `config/` | kit paths, corners and cells |
| `signoff/` | signoff configurations, locked limits, `pending` |
| `lib/` | committed sample libraries and IG files |
| `reports/` | short reports, each naming its run |
| `doc/` | `design_review.rst` |
| `sta/` | OpenSTA scripts |
| `tests/cases/` | inputs the project writes: table check points, proof points, mean check points, the input transitions of the timed paths |
| `tests/faults/` | deliberate test bug patches |
