// ---------------------------------------------------------------------------
// main.rs : the cumdelay command line
// ---------------------------------------------------------------------------

mod chain;
mod chainstep;
mod char;
mod compare;
mod composition;
mod context;
mod deliverable;
mod distributions;
mod delvto;
mod fit;
mod gridstats;
mod lvfcheck;
mod meancheck;
mod mc;
mod paths;
mod pending;
mod pins;
mod plot;
mod proof;
mod release;
mod report;
mod speed;
mod statics;
mod tables;
mod write;

use clap::{Parser, Subcommand};
use std::path::PathBuf;
use std::process::ExitCode;

#[derive(Parser)]
#[command(name = "cumdelay", about = "sky130 delay characterisation with inverse Gaussian fits")]
struct Cli {
    /// Configuration file
    #[arg(long, global = true, default_value = "config/cumdelay.toml")]
    config: PathBuf,

    /// Parallel ngspice runs
    #[arg(long, global = true)]
    jobs: Option<usize>,

    /// Build folder
    #[arg(long, global = true, default_value = "build")]
    build: PathBuf,

    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Nominal NLDM tables, pin capacitance and leakage from ngspice, or tables from the solver
    Char(CharArgs),
    /// Input pin capacitance at each cell's own output crossing, for Liberty
    Pins(CornerArgs),
    /// Mismatch samples at each arc's reference point
    Mc(McArgs),
    /// IG, normal and lognormal fits with their CDF figures
    Fit(FitArgs),
    /// Liberty library and IG file
    Lib(CornerArgs),
    /// Short report of the reference-point statistics
    Report(ReportArgs),
    /// char, pins, mc, fit, lib and report in turn
    Flow(McArgs),
    /// Our tables against the kit's, from signoff's reference CSV
    Compare(CompareArgs),
    /// Device tables from ngspice sweeps, and their check against operating points
    Tables(TablesCli),
    /// The solver against ngspice at stimulus points off every grid, and on a chain
    Proof(ProofCli),
    /// One transient as a whole process on each engine, timed side by side
    Speed(SpeedCli),
    /// Solver statistics at every grid point of every arc, from the recorded draws
    Stats(StatsCli),
    /// Report of both engines' distributions: pairs, fits, grid statistics and the checks
    Distributions(ReportArgs),
    /// OpenSTA's early and late delays of the nominal library against the IG quantiles
    Lvf(LvfCli),
    /// The mean library's interpolated means against ngspice at points off its grid
    Mean(MeanCli),
    /// Monte Carlo and fits of the reference deliverable's Table 4-4 transitions
    #[command(name = "table-4-4")]
    Table44(Table44Cli),
    /// One point of a cell's first arc on the solver
    Point(PointCli),
    /// Mean and standard deviation of the mismatch delvto per device size, from ngspice draws
    Delvto(delvto::DelvtoArgs),
    /// Chain Monte Carlo on both engines and the composed chain distributions
    Chain(ChainCli),
    /// Each chain timed as a path in OpenSTA against ngspice's nominal chain, nominal and POCV
    Paths(PathsCli),
    /// The release run in committed steps under the configuration's release_steps folder
    Release(ReleaseCli),
    /// The DC output of every input vector at the low-voltage corners, nominal and per seed
    Static(StaticCli),
}

#[derive(clap::Args, Clone)]
pub struct StaticCli {
    /// Low-voltage corners to run (default: all nine)
    #[arg(long = "corner")]
    corners: Vec<String>,
    /// Cells to run (default: every configured cell)
    #[arg(long = "cell")]
    cells: Vec<String>,
    /// Seeds 1 to N of the mismatch section
    #[arg(long, default_value_t = 200)]
    samples: u64,
    /// Markdown report to write
    #[arg(long)]
    report: Option<PathBuf>,
}

#[derive(clap::Args, Clone)]
pub struct ReleaseCli {
    #[command(flatten)]
    corner: CornerArgs,
    /// Steps to run: nominal, reference, grid, mean (default: all, in that order), or chain alone
    #[arg(long = "step")]
    steps: Vec<String>,
    /// Cells to run (default: every configured cell)
    #[arg(long = "cell")]
    cells: Vec<String>,
    /// Seeds 1 to N
    #[arg(long, default_value_t = 200)]
    samples: u64,
    /// Print each step file's state against this build and run nothing
    #[arg(long)]
    status: bool,
    /// Markdown report of the step files to write
    #[arg(long)]
    report: Option<PathBuf>,
    /// signoff's report.json of the assembled release library's sign-off, named in the report
    #[arg(long)]
    signoff: Option<PathBuf>,
    /// Run the grid step of one cell over these arcs only, as a part that is merged into the
    /// cell's grid step once every arc's part is committed
    #[arg(long = "arc")]
    arcs: Vec<String>,
    /// Rewrite the corner's step files of layout 1 (plain JSON) as layout 2 and run nothing
    #[arg(long)]
    repack: bool,
    /// Rewrite with this build's key each step file keyed with every file of decks/ hashed,
    /// where that is exactly the key it carries, and run nothing
    #[arg(long)]
    rekey: bool,
    /// Chains of the chain step (default: every configured chain)
    #[arg(long = "chain")]
    chains: Vec<String>,
    /// One block of the chain step's ngspice seeds, FIRST-LAST (default: every seed that no
    /// current block holds)
    #[arg(long)]
    block: Option<String>,
}

#[derive(clap::Args, Clone)]
pub struct PathsCli {
    #[command(flatten)]
    corner: CornerArgs,
    /// Chains to time (default: every configured chain)
    #[arg(long = "chain")]
    chains: Vec<String>,
    /// Library to time with (default: the build's library of the corner)
    #[arg(long)]
    library: Option<PathBuf>,
    /// Input transitions to time beside the reference ramp, per chain (tests/cases/paths/)
    #[arg(long)]
    cases: Option<PathBuf>,
    /// Markdown report to write
    #[arg(long)]
    report: Option<PathBuf>,
}

#[derive(clap::Args, Clone)]
pub struct ChainCli {
    #[command(flatten)]
    corner: CornerArgs,
    /// Chains to run on both engines (default: every configured chain, unless --committed)
    #[arg(long = "chain")]
    chains: Vec<String>,
    /// Judge every configured chain not named by --chain from its committed chain step alone,
    /// simulating nothing
    #[arg(long)]
    committed: bool,
    /// Folder of the committed chain steps (default: the configuration's release_steps, else
    /// lib/release)
    #[arg(long)]
    steps: Option<PathBuf>,
    /// ngspice seeds 1 to N of the chains run on both engines (0: none, the solver alone)
    #[arg(long, default_value_t = 50)]
    samples: u64,
    /// Solver seeds 1 to N, from recorded draws
    #[arg(long, default_value_t = 1000)]
    solver_samples: u64,
    /// Markdown report to write; its plots go in the folder of the same name
    #[arg(long)]
    report: Option<PathBuf>,
}

#[derive(clap::Args, Clone)]
pub struct ProofCli {
    /// Corners to prove (default: tt_025C_0v30 and tt_025C_1v80)
    #[arg(long = "corner")]
    corners: Vec<String>,
    /// Markdown report to write
    #[arg(long)]
    report: Option<PathBuf>,
}

#[derive(clap::Args, Clone)]
pub struct Table44Cli {
    #[command(flatten)]
    corner: CornerArgs,
    /// Seeds 1 to N
    #[arg(long, default_value_t = 50)]
    samples: u64,
    /// Markdown report to write
    #[arg(long, default_value = "build/reports/table_4_4.md")]
    report: PathBuf,
}

#[derive(clap::Args, Clone)]
pub struct StatsCli {
    #[command(flatten)]
    corner: CornerArgs,
    /// Cells to run (default: every configured cell)
    #[arg(long = "cell")]
    cells: Vec<String>,
}

#[derive(clap::Args, Clone)]
pub struct LvfCli {
    #[command(flatten)]
    corner: CornerArgs,
    /// Markdown report to write
    #[arg(long)]
    report: Option<PathBuf>,
}

#[derive(clap::Args, Clone)]
pub struct MeanCli {
    #[command(flatten)]
    corner: CornerArgs,
    /// Run ngspice at the committed check points and compare with the written mean library
    #[arg(long)]
    check: bool,
    /// Seeds 1 to N of the check (default: the library's own list)
    #[arg(long)]
    samples: Option<u64>,
    /// Markdown report to write
    #[arg(long)]
    report: Option<PathBuf>,
}

#[derive(clap::Args, Clone)]
pub struct SpeedCli {
    /// Cases as CORNER:CELL (default: every configured cell at tt_025C_0v30, and inv_2 and
    /// nand2_1 at tt_025C_1v80)
    #[arg(long = "case")]
    cases: Vec<String>,
    /// Repetitions of each engine's batch
    #[arg(long, default_value_t = 5)]
    repetitions: usize,
    /// Transients per batch; ngspice runs them in one deck
    #[arg(long, default_value_t = 20)]
    batch: usize,
    /// Seed of the mismatch draw that both engines run
    #[arg(long, default_value_t = 1)]
    seed: u64,
    /// Markdown report to write
    #[arg(long, default_value = "reports/solver_speed.md")]
    report: PathBuf,
}

#[derive(clap::Args, Clone)]
pub struct PointCli {
    #[command(flatten)]
    corner: CornerArgs,
    #[arg(long)]
    cell: String,
    /// Input transition, 20 to 80%, in seconds
    #[arg(long)]
    transition: f64,
    /// Output load in farads
    #[arg(long)]
    load: f64,
    /// Observation window after each input edge, in seconds
    #[arg(long)]
    window: f64,
    /// Seed of the mismatch draw to run under (default: no shift)
    #[arg(long)]
    seed: Option<u64>,
    /// Runs of the same transient; the median time is printed
    #[arg(long, default_value_t = 1)]
    repeat: usize,
    /// Also time each part of the transient, in as many further runs
    #[arg(long)]
    profile: bool,
}

#[derive(clap::Args, Clone)]
pub struct TablesCli {
    /// Corners whose temperature and range need tables (default: every configured corner)
    #[arg(long = "corner")]
    corners: Vec<String>,
    /// Kit cells whose device sizes need tables (default: the configured cells)
    #[arg(long = "cell")]
    cells: Vec<String>,
    /// Compare lookups with ngspice operating points at the committed check points
    #[arg(long)]
    check: bool,
    /// Markdown report to write
    #[arg(long)]
    report: Option<PathBuf>,
}

#[derive(clap::Args, Clone)]
pub struct CompareArgs {
    #[command(flatten)]
    corner: CornerArgs,
    /// signoff's models/reference.CORNER.csv
    #[arg(long)]
    csv: PathBuf,
    /// Markdown file to write
    #[arg(long)]
    out: PathBuf,
}

#[derive(clap::Args, Clone)]
pub struct CornerArgs {
    /// Corner name from the configuration
    #[arg(long, default_value = "tt_025C_0v30")]
    corner: String,
}

#[derive(clap::Args, Clone)]
pub struct CharArgs {
    #[command(flatten)]
    corner: CornerArgs,
    /// Simulator of the arcs: ngspice, or the table-driven solver (arcs only, into build/char_solver)
    #[arg(long, default_value = "ngspice", value_parser = ["ngspice", "solver"])]
    engine: String,
}

#[derive(clap::Args, Clone)]
pub struct McArgs {
    #[command(flatten)]
    corner: CornerArgs,
    /// Seeds 1 to N
    #[arg(long, default_value_t = 50)]
    samples: u64,
}

#[derive(clap::Args, Clone)]
pub struct FitArgs {
    #[command(flatten)]
    corner: CornerArgs,
    /// Fail when an IG fit misses its bound and is not on signoff/pending
    #[arg(long)]
    check: bool,
}

#[derive(clap::Args, Clone)]
pub struct ReportArgs {
    #[command(flatten)]
    corner: CornerArgs,
    /// Markdown file to write
    #[arg(long)]
    out: PathBuf,
    /// signoff's report.json of the library's sign-off run, to name it and its verdict
    #[arg(long)]
    signoff: Option<PathBuf>,
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    if let Some(jobs) = cli.jobs {
        if let Err(e) = rayon::ThreadPoolBuilder::new().num_threads(jobs).build_global() {
            eprintln!("cumdelay: {e}");
            return ExitCode::FAILURE;
        }
    }
    let result = match &cli.command {
        Command::Char(args) if args.engine == "solver" => char::run_solver(&cli.config, &cli.build, &args.corner.corner),
        Command::Char(args) => char::run(&cli.config, &cli.build, &args.corner.corner),
        Command::Pins(args) => pins::run(&cli.config, &cli.build, &args.corner),
        Command::Mc(args) => mc::run(&cli.config, &cli.build, &args.corner.corner, args.samples),
        Command::Fit(args) => fit::run(&cli.config, &cli.build, &args.corner.corner, args.check),
        Command::Lib(args) => write::run(&cli.config, &cli.build, &args.corner),
        Command::Report(args) => report::run(&cli.config, &cli.build, &args.corner.corner, &args.out, args.signoff.as_deref()),
        Command::Flow(args) => flow(&cli, args),
        Command::Compare(args) => compare::run(&args.corner.corner, &args.csv, &args.out),
        Command::Proof(args) => {
            let corners = if args.corners.is_empty() {
                vec!["tt_025C_0v30".to_string(), "tt_025C_1v80".to_string()]
            } else {
                args.corners.clone()
            };
            proof::run(&cli.config, &cli.build, &corners, args.report.as_deref())
        }
        Command::Stats(args) => gridstats::run(&cli.config, &cli.build, &args.corner.corner, &args.cells),
        Command::Distributions(args) => distributions::run(&cli.config, &cli.build, &args.corner.corner, &args.out),
        Command::Lvf(args) => lvfcheck::run(&cli.config, &cli.build, &args.corner.corner, args.report.as_deref()),
        Command::Mean(args) if args.check => {
            meancheck::run(&cli.config, &cli.build, &args.corner.corner, args.samples, args.report.as_deref())
        }
        Command::Mean(args) => write::run_mean(&cli.config, &cli.build, &args.corner.corner),
        Command::Table44(args) => deliverable::run(&cli.config, &cli.build, &args.corner.corner, args.samples, &args.report),
        Command::Speed(args) => speed_cases(&cli.config, &args.cases).and_then(|cases| {
            let plan = speed::SpeedPlan { cases: &cases, repetitions: args.repetitions, batch: args.batch, seed: args.seed };
            speed::run(&cli.config, &cli.build, &plan, &args.report)
        }),
        Command::Point(args) => speed::point(
            &cli.config,
            &cli.build,
            &args.corner.corner,
            &args.cell,
            args.transition,
            args.load,
            args.window,
            args.seed,
            args.repeat,
            args.profile,
        ),
        Command::Tables(args) => tables::run(
            &cli.config,
            &cli.build,
            &tables::TablesArgs {
                corners: &args.corners,
                cells:   &args.cells,
                check:   args.check,
                report:  args.report.as_deref(),
            },
        ),
        Command::Delvto(args) => delvto::run(&cli.config, &cli.build, args),
        Command::Chain(args) => chain::run(
            &cli.config,
            &cli.build,
            &chain::ChainArgs {
                corner:         &args.corner.corner,
                chains:         &args.chains,
                committed:      args.committed,
                steps:          args.steps.as_deref(),
                samples:        args.samples,
                solver_samples: args.solver_samples,
                report:         args.report.as_deref(),
            },
        ),
        Command::Release(args) => args
            .steps
            .iter()
            .map(|s| release::Step::parse(s))
            .collect::<Result<Vec<_>, _>>()
            .and_then(|steps| Ok((steps, args.block.as_deref().map(chainstep::parse_block).transpose()?)))
            .and_then(|(steps, block)| {
                release::run(
                    &cli.config,
                    &cli.build,
                    &release::ReleaseArgs {
                        corner:  &args.corner.corner,
                        steps:   &steps,
                        cells:   &args.cells,
                        samples: args.samples,
                        status:  args.status,
                        report:  args.report.as_deref(),
                        signoff: args.signoff.as_deref(),
                        arcs:    &args.arcs,
                        repack:  args.repack,
                        rekey:   args.rekey,
                        chains:  &args.chains,
                        block,
                    },
                )
            }),
        Command::Paths(args) => paths::run(
            &cli.config,
            &cli.build,
            &paths::PathArgs {
                corner:  &args.corner.corner,
                chains:  &args.chains,
                library: args.library.as_deref(),
                report:  args.report.as_deref(),
                cases:   args.cases.as_deref(),
            },
        ),
        Command::Static(args) => statics::run(
            &cli.config,
            &cli.build,
            &statics::StaticArgs {
                corners: &args.corners,
                cells:   &args.cells,
                samples: args.samples,
                report:  args.report.as_deref(),
            },
        ),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("cumdelay: {e}");
            ExitCode::FAILURE
        }
    }
}

/// `--case CORNER:CELL` values, or the default cases: every configured cell at 0.3 V, and
/// the 1.8 V library's cells (inv_2 and nand2_1) at 1.8 V.
fn speed_cases(config: &std::path::Path, given: &[String]) -> Result<Vec<(String, String)>, String> {
    if given.is_empty() {
        let config = charz::Config::read(config)?;
        let mut cases: Vec<(String, String)> = config.cell.iter().map(|c| ("tt_025C_0v30".to_string(), c.name.clone())).collect();
        cases.extend(["inv_2", "nand2_1"].map(|cell| ("tt_025C_1v80".to_string(), cell.to_string())));
        return Ok(cases);
    }
    given
        .iter()
        .map(|case| match case.split_once(':') {
            Some((corner, cell)) if !corner.is_empty() && !cell.is_empty() => Ok((corner.to_string(), cell.to_string())),
            _ => Err(format!("speed case {case:?} is not CORNER:CELL")),
        })
        .collect()
}

fn flow(cli: &Cli, args: &McArgs) -> Result<(), String> {
    let corner = &args.corner.corner;
    let monte_carlo = charz::Config::read(&cli.config)?.corner(corner)?.monte_carlo;
    char::run(&cli.config, &cli.build, corner)?;
    pins::run(&cli.config, &cli.build, corner)?;
    if !monte_carlo {
        println!("flow {corner}: the corner has monte_carlo = false, so mc, fit and report are not run");
        return write::run(&cli.config, &cli.build, corner);
    }
    mc::run(&cli.config, &cli.build, corner, args.samples)?;
    fit::run(&cli.config, &cli.build, corner, false)?;
    gridstats::run(&cli.config, &cli.build, corner, &[])?;
    write::run(&cli.config, &cli.build, corner)?;
    write::run_mean(&cli.config, &cli.build, corner)?;
    let out = cli.build.join("reports").join(format!("cells_{corner}.md"));
    report::run(&cli.config, &cli.build, corner, &out, None)
}
