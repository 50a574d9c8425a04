// ---------------------------------------------------------------------------
// table.rs : device tables, cubic lookup and terminal evaluation
// ---------------------------------------------------------------------------

use crate::axis::{Axis, Weights};
use crate::profile::{count, span, Count, Part};
use crate::range::Range;
use crate::Error;
use rayon::prelude::*;
use std::sync::atomic::{AtomicU64, Ordering};

// ---------------------------------------------------------------------------
// Columns
// ---------------------------------------------------------------------------

/// Quantities stored at every point of the four axes, in file order.
pub const COLUMNS: [&str; 7] = ["idn", "isub", "ibd", "ibs", "qg", "qd", "qs"];
pub const UNITS:   [&str; 7] = ["A", "A", "A", "A", "C", "C", "C"];
pub const WIDTH:   usize     = COLUMNS.len();

/// Quantities stored at every node of the two junction axes, in file order.
pub const JUNCTION_COLUMNS: [&str; 4] = ["ibd", "ibs", "qjd", "qjs"];
pub const JUNCTION_UNITS:   [&str; 4] = ["A", "A", "C", "C"];
pub const JUNCTION_WIDTH:   usize     = JUNCTION_COLUMNS.len();

/// Overlap charges stored at every node of the overlap axis: the gate's share of the
/// gate-drain and gate-source overlap charge against vgd or vgs.
pub const OVERLAP_COLUMNS: [&str; 2] = ["qgdo", "qgso"];
pub const OVERLAP_WIDTH:   usize     = OVERLAP_COLUMNS.len();

pub const ID:   usize = 0;
pub const ISUB: usize = 1;
pub const IBD:  usize = 2;
pub const IBS:  usize = 3;
pub const QG:   usize = 4;
pub const QD:   usize = 5;
pub const QS:   usize = 6;

/// Terminal order of every four-element array: drain, gate, source, bulk.
pub const DRAIN:  usize = 0;
pub const GATE:   usize = 1;
pub const SOURCE: usize = 2;
pub const BULK:   usize = 3;

// ---------------------------------------------------------------------------
// Request
// ---------------------------------------------------------------------------

/// One transistor model and size; W and L in metres.
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceSize {
    pub model: String,
    pub w:     f64,
    pub l:     f64,
}

impl DeviceSize {
    pub fn is_pfet(&self) -> bool {
        self.model.contains("pfet")
    }

    /// +1 for an nfet, -1 for a pfet.
    pub fn polarity(&self) -> f64 {
        if self.is_pfet() {
            -1.0
        } else {
            1.0
        }
    }

    /// Short name, e.g. nfet_01v8 0.65/0.15.
    pub fn label(&self) -> String {
        let short = self.model.strip_prefix("sky130_fd_pr__").unwrap_or(&self.model);
        format!("{short} {}/{}", microns(self.w), microns(self.l))
    }
}

/// A length in metres as microns, e.g. 0.65.
pub fn microns(metres: f64) -> String {
    let um = (metres * 1e6 * 1e6).round() / 1e6;
    format!("{um}")
}

/// What one table is built for.
#[derive(Debug, Clone, PartialEq)]
pub struct TableSpec {
    pub device:  DeviceSize,
    pub temp:    f64,
    pub section: String,
    pub range:   Range,
}

impl TableSpec {
    pub fn label(&self) -> String {
        format!("{} {} C {} {}", self.device.label(), self.temp, self.section, self.range.name())
    }

    /// kT/q at the table's temperature, with ngspice's constants.
    pub fn thermal_voltage(&self) -> f64 {
        const BOLTZMANN: f64 = 1.38064852e-23;
        const CHARGE:    f64 = 1.6021766208e-19;
        BOLTZMANN * (self.temp + 273.15) / CHARGE
    }
}

// ---------------------------------------------------------------------------
// Table
// ---------------------------------------------------------------------------

/// Quantities of one two-terminal part against its own voltage (nfet signs): a piece of
/// the junction tables, or the overlap charges.
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub axis:   Axis,
    /// A fixed number of values per node.
    pub values: Vec<f64>,
}

/// Slope stencils of an axis's nodes, as `Axis::stencils` gives them.
type Stencils = Vec<[(usize, f64); 3]>;

impl Curve {
    /// Values and slopes of the N columns at `x`, with the axis's stencils and the interval
    /// tried first at `hint`; None outside the axis.
    fn at<const N: usize>(&self, x: f64, stencils: &Stencils, hint: &mut usize) -> Option<([f64; N], [f64; N])> {
        let w = self.axis.weights_near(x, hint, |node| stencils[node])?;
        let mut value = [0.0; N];
        let mut slope = [0.0; N];
        for i in 0..4 {
            let row = &self.values[(w.start + i) * N..(w.start + i + 1) * N];
            for q in 0..N {
                value[q] += w.value[i] * row[q];
                slope[q] += w.slope[i] * row[q];
            }
        }
        Some((value, slope))
    }
}

/// A device table in memory. Column `ID` holds ln(idn); columns `IBD` and `IBS` hold
/// each junction's own voltage, at which the junction curve gives the stored current;
/// the other columns hold their SI values.
#[derive(Debug)]
pub struct Table {
    pub spec:     TableSpec,
    pub key:      String,
    pub thermal:  f64,
    pub axes:     [Axis; 4],
    /// WIDTH values per point, vgs fastest, then vds, vbs and the shift.
    pub data:     Vec<f64>,
    /// Reverse piece (up to 0 V) and forward piece (from 0 V).
    pub junction: [Curve; 2],
    pub overlap:  Curve,
    outside:      AtomicU64,
    /// +1 for an nfet, -1 for a pfet
    polarity:     f64,
    /// Slope stencils of the two junction pieces and the overlap curve
    curve_stencils: [Stencils; 3],
}

/// Values and voltage gradients at one bias, in table orientation (vds >= 0, nfet signs).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    /// id, isub, ibd, ibs, qg, qd, qs
    pub value: [f64; WIDTH],
    /// d/dvgs, d/dvds, d/dvbs of each value
    pub grad:  [[f64; 3]; WIDTH],
}

/// Currents into the device and terminal charges, with their Jacobians by terminal voltage.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Terminals {
    pub current:  [f64; 4],
    pub charge:   [f64; 4],
    pub dcurrent: [[f64; 4]; 4],
    pub dcharge:  [[f64; 4]; 4],
}

impl Terminals {
    /// These terminals moved by `dv` (drain, gate, source, bulk) along their own Jacobians,
    /// which leaves out the second-order term of each value.
    pub fn moved(&self, dv: [f64; 4]) -> Terminals {
        let mut out = *self;
        for a in 0..4 {
            for b in 0..4 {
                out.current[a] += self.dcurrent[a][b] * dv[b];
                out.charge[a]  += self.dcharge[a][b] * dv[b];
            }
        }
        out
    }
}

impl Table {
    /// Table from stored columns, which are transformed for interpolation: idn to its log
    /// and each junction current to the junction voltage that gives it.
    pub fn new(
        spec: TableSpec,
        key: String,
        thermal: f64,
        axes: [Axis; 4],
        mut data: Vec<f64>,
        junction: [Curve; 2],
        overlap: Curve,
    ) -> Result<Table, Error> {
        let points: usize = axes.iter().map(Axis::len).product();
        if data.len() != points * WIDTH {
            return Err(Error::Table(format!("{}: {} values for {} points", spec.label(), data.len(), points)));
        }
        for piece in &junction {
            if piece.values.len() != piece.axis.len() * JUNCTION_WIDTH {
                return Err(Error::Table(format!(
                    "{}: {} junction values for {} nodes",
                    spec.label(),
                    piece.values.len(),
                    piece.axis.len()
                )));
            }
        }
        if overlap.values.len() != overlap.axis.len() * OVERLAP_WIDTH {
            return Err(Error::Table(format!(
                "{}: {} overlap values for {} nodes",
                spec.label(),
                overlap.values.len(),
                overlap.axis.len()
            )));
        }
        let junction_values = junction.iter().flat_map(|j| j.values.iter());
        if let Some(k) = data.iter().chain(junction_values).chain(overlap.values.iter()).position(|v| !v.is_finite()) {
            return Err(Error::Table(format!("{}: value {k} is not a number", spec.label())));
        }

        // drain and source exchange assumes one junction curve for both
        for piece in &junction {
            for row in piece.values.chunks_exact(JUNCTION_WIDTH) {
                if (row[0] - row[1]).abs() > 1e-9 * row[0].abs().max(1e-30) || (row[2] - row[3]).abs() > 1e-9 * row[2].abs().max(1e-30) {
                    return Err(Error::Table(format!(
                        "{}: drain and source junctions differ ({:e} A against {:e} A), so drain and source cannot be exchanged",
                        spec.label(),
                        row[0],
                        row[1]
                    )));
                }
            }
        }

        let polarity = spec.device.polarity();
        let curve_stencils = [junction[0].axis.stencils(), junction[1].axis.stencils(), overlap.axis.stencils()];
        let mut table = Table {
            spec,
            key,
            thermal,
            axes,
            data: Vec::new(),
            junction,
            overlap,
            outside: AtomicU64::new(0),
            polarity,
            curve_stencils,
        };
        let shared = &table;
        data.par_chunks_mut(WIDTH).enumerate().try_for_each(|(k, row)| -> Result<(), Error> {
            let [g, d, b, s] = point_indices(&shared.axes, k);
            let (vgs, vds, vbs) = (shared.axes[0].values[g], shared.axes[1].values[d], shared.axes[2].values[b]);
            let at = || format!("vgs {vgs} vds {vds} vbs {vbs} shift {}", shared.axes[3].values[s]);
            if row[ID] <= 0.0 {
                return Err(Error::Table(format!(
                    "{}: channel current {:e} A is not positive at {}",
                    shared.spec.label(),
                    row[ID],
                    at()
                )));
            }
            row[ID] = row[ID].ln();
            row[IBD] = shared.junction_voltage(row[IBD], vbs - vds).map_err(|e| Error::Table(format!("{e} at {}", at())))?;
            row[IBS] = shared.junction_voltage(row[IBS], vbs).map_err(|e| Error::Table(format!("{e} at {}", at())))?;
            Ok(())
        })?;
        table.data = data;
        Ok(table)
    }

    pub fn points(&self) -> usize {
        self.axes.iter().map(Axis::len).product()
    }

    /// Lookups that fell outside the table since it was loaded.
    pub fn outside_count(&self) -> u64 {
        self.outside.load(Ordering::Relaxed)
    }

    /// Stored columns with the transforms undone, for writing.
    pub fn stored_columns(&self) -> Result<Vec<f64>, Error> {
        let mut data = self.data.clone();
        for row in data.chunks_exact_mut(WIDTH) {
            row[ID] = row[ID].exp();
            row[IBD] = self.junction(row[IBD])?.0[0];
            row[IBS] = self.junction(row[IBS])?.0[0];
        }
        Ok(data)
    }

    fn outside_error(&self, what: &str, value: f64, low: f64, high: f64) -> Error {
        self.outside.fetch_add(1, Ordering::Relaxed);
        Error::Outside(format!("{}: {what} {value} V lies outside {low} .. {high} V", self.spec.label()))
    }

    /// Cubic lookup at vds >= 0 in table orientation; outside the table it counts and fails.
    /// Columns `IBD` and `IBS` return junction voltages, not currents.
    pub fn lookup(&self, vgs: f64, vds: f64, vbs: f64, shift: f64) -> Result<Point, Error> {
        let at = [vgs, vds, vbs, shift];
        let mut w = [Weights { start: 0, value: [0.0; 4], slope: [0.0; 4] }; 4];
        for i in 0..4 {
            let axis = &self.axes[i];
            w[i] = match axis.weights(at[i]) {
                Some(weights) => weights,
                None => return Err(self.outside_error(&axis.name, at[i], axis.first(), axis.last())),
            };
        }

        let n = [self.axes[0].len(), self.axes[1].len(), self.axes[2].len()];
        let stride = [WIDTH, WIDTH * n[0], WIDTH * n[0] * n[1], WIDTH * n[0] * n[1] * n[2]];
        let mut value = [0.0; WIDTH];
        let mut grad  = [[0.0; 3]; WIDTH];

        for a in 0..4 {
            let wa = w[3].value[a];
            if wa == 0.0 {
                continue;
            }
            for b in 0..4 {
                let wab = wa * w[2].value[b];
                let dab = wa * w[2].slope[b];
                for c in 0..4 {
                    let wabc   = wab * w[1].value[c];
                    let dabc_d = wab * w[1].slope[c];
                    let dabc_b = dab * w[1].value[c];
                    let base = (w[3].start + a) * stride[3]
                        + (w[2].start + b) * stride[2]
                        + (w[1].start + c) * stride[1]
                        + w[0].start * stride[0];
                    for d in 0..4 {
                        let row = &self.data[base + d * WIDTH..base + (d + 1) * WIDTH];
                        let wv = wabc * w[0].value[d];
                        let wg = wabc * w[0].slope[d];
                        let wd = dabc_d * w[0].value[d];
                        let wb = dabc_b * w[0].value[d];
                        for q in 0..WIDTH {
                            value[q]   += wv * row[q];
                            grad[q][0] += wg * row[q];
                            grad[q][1] += wd * row[q];
                            grad[q][2] += wb * row[q];
                        }
                    }
                }
            }
        }

        Ok(self.point(value, grad, vds))
    }

    /// The point of interpolated columns, the channel current taken from its transform.
    fn point(&self, mut value: [f64; WIDTH], mut grad: [[f64; 3]; WIDTH], vds: f64) -> Point {
        let idn    = value[ID].exp();
        let decay  = (-vds / self.thermal).exp();
        let id     = idn * (1.0 - decay);
        let dln    = grad[ID];
        value[ID]  = id;
        grad[ID]   = [id * dln[0], id * dln[1] + idn * decay / self.thermal, id * dln[2]];
        Point { value, grad }
    }

    /// Junction quantities (ibd, ibs, qjd, qjs) and their slopes at the junction's own
    /// voltage `vj` (bulk minus drain or source, nfet signs); the sign of `vj` picks the piece.
    pub fn junction(&self, vj: f64) -> Result<([f64; JUNCTION_WIDTH], [f64; JUNCTION_WIDTH]), Error> {
        self.junction_near(vj, &mut 0)
    }

    /// As `junction`, the interval tried first at `hint`.
    fn junction_near(&self, vj: f64, hint: &mut usize) -> Result<([f64; JUNCTION_WIDTH], [f64; JUNCTION_WIDTH]), Error> {
        let k = if vj <= 0.0 { 0 } else { 1 };
        self.junction[k].at::<JUNCTION_WIDTH>(vj, &self.curve_stencils[k], hint).ok_or_else(|| {
            self.outside_error("junction voltage", vj, self.junction[0].axis.first(), self.junction[1].axis.last())
        })
    }

    /// Gate-side overlap charges (qgdo, qgso) and their slopes at gate voltage `vov` over
    /// the drain or the source (nfet signs).
    pub fn overlap(&self, vov: f64) -> Result<([f64; OVERLAP_WIDTH], [f64; OVERLAP_WIDTH]), Error> {
        self.overlap_near(vov, &mut 0)
    }

    /// As `overlap`, the interval tried first at `hint`.
    fn overlap_near(&self, vov: f64, hint: &mut usize) -> Result<([f64; OVERLAP_WIDTH], [f64; OVERLAP_WIDTH]), Error> {
        self.overlap
            .at::<OVERLAP_WIDTH>(vov, &self.curve_stencils[2], hint)
            .ok_or_else(|| self.outside_error("overlap voltage", vov, self.overlap.axis.first(), self.overlap.axis.last()))
    }

    /// Capacitance of the drain (0) or source (1) junction at its own voltage `vj`.
    pub fn junction_capacitance(&self, vj: f64, junction: usize) -> Result<f64, Error> {
        Ok(-self.junction(vj)?.1[2 + junction])
    }

    /// Junction voltage at which the junction curve carries `current`, to 1 nV: Newton steps
    /// from `guess`, and a bracketed search where a step leaves the curve or does not shrink.
    /// In reverse bias the curve's slope is near gmin, so rounding alone moves a Newton step
    /// by about 1e-12 V; a finer stop would never be met there.
    pub fn junction_voltage(&self, current: f64, guess: f64) -> Result<f64, Error> {
        const CLOSE: f64 = 1e-9;
        let (first, last) = (self.junction[0].axis.first(), self.junction[1].axis.last());
        let at = |v: f64| self.junction(v).map(|(value, slope)| (value[0] - current, slope[0]));

        let mut v = guess.clamp(first, last);
        for _ in 0..30 {
            let (f, slope) = at(v)?;
            if f == 0.0 {
                return Ok(v);
            }
            let next = v - f / slope;
            if !(slope > 0.0) || !(first..=last).contains(&next) {
                break;
            }
            if (next - v).abs() < CLOSE {
                return Ok(next);
            }
            v = next;
        }

        let (mut low, mut high) = (first, last);
        if at(low)?.0 > 0.0 || at(high)?.0 < 0.0 {
            return Err(Error::Table(format!(
                "{}: junction current {current:e} A lies outside the junction curve",
                self.spec.label()
            )));
        }
        for _ in 0..200 {
            let middle = 0.5 * (low + high);
            if at(middle)?.0 < 0.0 {
                low = middle;
            } else {
                high = middle;
            }
            if high - low < CLOSE {
                return Ok(0.5 * (low + high));
            }
        }
        Err(Error::Table(format!("{}: junction voltage for {current:e} A did not converge", self.spec.label())))
    }

    /// Currents into each terminal and terminal charges at terminal voltages `v`
    /// (drain, gate, source, bulk) with the delvto shift `shift`. A pfet is evaluated on
    /// negated voltages; negative vds exchanges drain and source.
    pub fn terminals(&self, v: [f64; 4], shift: f64) -> Result<Terminals, Error> {
        self.terminals_with(v, |vgs, vds, vbs| self.lookup(vgs, vds, vbs, shift), &mut [0; 4])
    }

    /// As `terminals`, with the table orientation's lookup (vgs, vds, vbs) given, and the
    /// curves' intervals tried first at `hints` (drain and source junctions, then overlaps).
    fn terminals_with(
        &self,
        v: [f64; 4],
        lookup: impl FnOnce(f64, f64, f64) -> Result<Point, Error>,
        hints: &mut [usize; 4],
    ) -> Result<Terminals, Error> {
        let _timer = span(Part::Terminals);
        let p = self.polarity;
        let u = v.map(|x| p * x);
        let (d, s) = if u[DRAIN] >= u[SOURCE] { (DRAIN, SOURCE) } else { (SOURCE, DRAIN) };
        let point = lookup(u[GATE] - u[s], u[d] - u[s], u[BULK] - u[s])?;

        let mut out = Terminals::default();
        let [id, isub, _, _, qg, qd, qs] = point.value;
        let g = point.grad;

        // table gradients by (vgs, vds, vbs) onto terminal voltages, source as reference
        let onto = |grad: [f64; 3]| -> [f64; 4] {
            let mut row = [0.0; 4];
            row[GATE] = grad[0];
            row[d]    = grad[1];
            row[BULK] = grad[2];
            row[s]    = -(grad[0] + grad[1] + grad[2]);
            row
        };
        let add = |target: &mut [f64; 4], row: [f64; 4], scale: f64| {
            for (t, r) in target.iter_mut().zip(row) {
                *t += scale * r;
            }
        };

        // channel current d to s, substrate current d to bulk
        out.current[d]    = id + isub;
        out.current[s]    = -id;
        out.current[BULK] = -isub;
        add(&mut out.dcurrent[d], onto(g[ID]), 1.0);
        add(&mut out.dcurrent[d], onto(g[ISUB]), 1.0);
        add(&mut out.dcurrent[s], onto(g[ID]), -1.0);
        add(&mut out.dcurrent[BULK], onto(g[ISUB]), -1.0);

        // intrinsic charges; bulk holds minus their sum
        out.charge[GATE] = qg;
        out.charge[d]    = qd;
        out.charge[s]    = qs;
        out.charge[BULK] = -(qg + qd + qs);
        add(&mut out.dcharge[GATE], onto(g[QG]), 1.0);
        add(&mut out.dcharge[d], onto(g[QD]), 1.0);
        add(&mut out.dcharge[s], onto(g[QS]), 1.0);
        for k in [QG, QD, QS] {
            add(&mut out.dcharge[BULK], onto(g[k]), -1.0);
        }

        // junctions at their own voltages: current from bulk out at the terminal, and
        // the terminal's junction charge
        let curves = span(Part::Curves);
        for (terminal, column, hint) in [(d, IBD, 0), (s, IBS, 1)] {
            let (value, slope) = self.junction_near(point.value[column], &mut hints[hint])?;
            let dv = onto(g[column]);
            out.current[terminal] -= value[0];
            out.current[BULK]     += value[0];
            out.charge[terminal]  += value[2];
            out.charge[BULK]      -= value[2];
            add(&mut out.dcurrent[terminal], dv, -slope[0]);
            add(&mut out.dcurrent[BULK], dv, slope[0]);
            add(&mut out.dcharge[terminal], dv, slope[2]);
            add(&mut out.dcharge[BULK], dv, -slope[2]);
        }

        // overlaps of the physical drain and source: charge on the gate, its opposite on
        // the terminal, both functions of gate minus terminal
        for (terminal, column) in [(DRAIN, 0), (SOURCE, 1)] {
            let (value, slope) = self.overlap_near(u[GATE] - u[terminal], &mut hints[2 + column])?;
            let mut dv = [0.0; 4];
            dv[GATE] = 1.0;
            dv[terminal] = -1.0;
            out.charge[GATE]     += value[column];
            out.charge[terminal] -= value[column];
            add(&mut out.dcharge[GATE], dv, slope[column]);
            add(&mut out.dcharge[terminal], dv, -slope[column]);
        }
        drop(curves);

        // pfet: values change sign, the Jacobian does not
        if p < 0.0 {
            out.current = out.current.map(|x| -x);
            out.charge  = out.charge.map(|x| -x);
        }
        Ok(out)
    }
}

// ---------------------------------------------------------------------------
// Slice at one threshold shift
// ---------------------------------------------------------------------------

/// Columns of a node in a slice's block, padded to an even count for paired arithmetic.
const PADDED: usize = 8;

/// Nodes of one lookup's 4 x 4 x 4 block.
const BLOCK: usize = 64;

/// One table at a fixed threshold shift, as a transient of one sample sees it. The cubic
/// weights along the shift axis are taken once, and each (vgs, vds, vbs) node is collapsed
/// along that axis the first time a lookup needs it, so a lookup sums 64 rows instead of
/// 256. The 64 nodes of the last lookup's block are kept side by side, because a device's
/// next lookup mostly falls in the same block.
pub struct Slice<'t> {
    table:    &'t Table,
    shift:    f64,
    weights:  Option<Weights>,
    stencils: [Vec<[(usize, f64); 3]>; 3],
    store:    Option<NodeStore>,
    /// Starts (vgs, vds, vbs) of the block held, node (b, c, d) at 16 b + 4 c + d
    block_at: Option<[usize; 3]>,
    block:    Box<[[f64; PADDED]; BLOCK]>,
    /// Intervals of the last lookup on the three axes, then of the four curves
    hints:    [usize; 3],
    curve_hints: [usize; 4],
}

/// Collapsed nodes of one slice. A node holds a value only where its stamp is the store's
/// generation, so a store passes from one slice to the next without being cleared.
struct NodeStore {
    nodes:      Vec<[f64; WIDTH]>,
    stamps:     Vec<u32>,
    generation: u32,
}

thread_local! {
    // Stores of finished slices, kept on their thread for the next slice. A fresh store of
    // a full-range table spans megabytes, and its first touch of each page cost more than
    // the lookups it saved in a transient of a few hundred steps.
    static STORES: std::cell::RefCell<Vec<NodeStore>> = const { std::cell::RefCell::new(Vec::new()) };
}

impl NodeStore {
    fn take(count: usize) -> NodeStore {
        let reused = STORES.with(|stores| {
            let mut stores = stores.borrow_mut();
            let k = stores.iter().position(|s| s.nodes.len() == count)?;
            Some(stores.swap_remove(k))
        });
        match reused {
            Some(mut store) if store.generation < u32::MAX => {
                store.generation += 1;
                store
            }
            _ => NodeStore { nodes: vec![[0.0; WIDTH]; count], stamps: vec![0; count], generation: 1 },
        }
    }
}

impl Drop for Slice<'_> {
    fn drop(&mut self) {
        if let Some(store) = self.store.take() {
            // a thread that is ending has no pool left, and the store is simply freed
            let _ = STORES.try_with(|stores| stores.borrow_mut().push(store));
        }
    }
}

impl<'t> Slice<'t> {
    pub fn new(table: &'t Table, shift: f64) -> Slice<'t> {
        let count = table.axes[0].len() * table.axes[1].len() * table.axes[2].len();
        let stencils = std::array::from_fn(|i| table.axes[i].stencils());
        Slice {
            table,
            shift,
            weights: table.axes[3].weights(shift),
            stencils,
            store: Some(NodeStore::take(count)),
            block_at: None,
            block: Box::new([[0.0; PADDED]; BLOCK]),
            hints: [0; 3],
            curve_hints: [0; 4],
        }
    }

    pub fn shift(&self) -> f64 {
        self.shift
    }

    /// Nodes collapsed so far.
    pub fn filled(&self) -> usize {
        self.store.as_ref().map_or(0, |s| s.stamps.iter().filter(|t| **t == s.generation).count())
    }

    /// The block of nodes from `starts` (vgs, vds, vbs), each collapsed along the shift
    /// axis if no lookup has needed it before.
    fn fill(&mut self, starts: [usize; 3], along: &Weights) {
        let _timer = span(Part::Fill);
        let table = self.table;
        let n = [table.axes[0].len(), table.axes[1].len()];
        let plane = WIDTH * n[0] * n[1] * table.axes[2].len();
        let store = self.store.as_mut().expect("a slice holds its store until dropped");
        for b in 0..4 {
            for c in 0..4 {
                let first = starts[0] + n[0] * ((starts[1] + c) + n[1] * (starts[2] + b));
                for d in 0..4 {
                    let node = first + d;
                    if store.stamps[node] != store.generation {
                        let mut row = [0.0; WIDTH];
                        for a in 0..4 {
                            let wa = along.value[a];
                            if wa == 0.0 {
                                continue;
                            }
                            let base = (along.start + a) * plane + node * WIDTH;
                            for (q, stored) in row.iter_mut().zip(&table.data[base..base + WIDTH]) {
                                *q += wa * stored;
                            }
                        }
                        store.nodes[node] = row;
                        store.stamps[node] = store.generation;
                        count(Count::Collapsed);
                    }
                    let held = &mut self.block[16 * b + 4 * c + d];
                    held[..WIDTH].copy_from_slice(&store.nodes[node]);
                }
            }
        }
        self.block_at = Some(starts);
        count(Count::Refilled);
    }

    /// The table's lookup at this slice's shift, equal to `Table::lookup` but for rounding;
    /// outside the table it counts and fails as that does.
    pub fn lookup(&mut self, vgs: f64, vds: f64, vbs: f64) -> Result<Point, Error> {
        let _timer = span(Part::Lookup);
        let table = self.table;
        let Some(along) = self.weights else {
            let axis = &table.axes[3];
            return Err(table.outside_error(&axis.name, self.shift, axis.first(), axis.last()));
        };
        let at = [vgs, vds, vbs];
        let mut w = [Weights { start: 0, value: [0.0; 4], slope: [0.0; 4] }; 3];
        for i in 0..3 {
            let axis = &table.axes[i];
            let stencils = &self.stencils[i];
            w[i] = match axis.weights_near(at[i], &mut self.hints[i], |node| stencils[node]) {
                Some(weights) => weights,
                None => return Err(table.outside_error(&axis.name, at[i], axis.first(), axis.last())),
            };
        }
        let starts = [w[0].start, w[1].start, w[2].start];
        if self.block_at != Some(starts) {
            self.fill(starts, &along);
        }

        let (value, grad) = contract(&self.block, &w);
        Ok(table.point(value, grad, vds))
    }

    /// The table's terminals at this slice's shift, as `Table::terminals` gives them.
    pub fn terminals(&mut self, v: [f64; 4]) -> Result<Terminals, Error> {
        let table = self.table;
        let mut hints = self.curve_hints;
        let out = table.terminals_with(v, |vgs, vds, vbs| self.lookup(vgs, vds, vbs), &mut hints);
        self.curve_hints = hints;
        out
    }
}

/// The block's values and (vgs, vds, vbs) gradients at the weights `w`, contracted one
/// axis at a time. Where the processor has AVX the same sums run four lanes wide, in the
/// same order, so both paths give the same bits.
fn contract(block: &[[f64; PADDED]; BLOCK], w: &[Weights; 3]) -> ([f64; WIDTH], [[f64; 3]; WIDTH]) {
    #[cfg(target_arch = "x86_64")]
    if std::arch::is_x86_feature_detected!("avx") {
        // SAFETY: the processor has just been found to support AVX
        return unsafe { contract_avx(block, w) };
    }
    contract_plain(block, w)
}

#[cfg(target_arch = "x86_64")]
#[target_feature(enable = "avx")]
unsafe fn contract_avx(block: &[[f64; PADDED]; BLOCK], w: &[Weights; 3]) -> ([f64; WIDTH], [[f64; 3]; WIDTH]) {
    contract_plain(block, w)
}

#[inline(always)]
fn contract_plain(block: &[[f64; PADDED]; BLOCK], w: &[Weights; 3]) -> ([f64; WIDTH], [[f64; 3]; WIDTH]) {
    // along vgs: values and vgs slopes of the 16 (vbs, vds) lines
    let mut line_value = [[0.0; PADDED]; 16];
    let mut line_slope = [[0.0; PADDED]; 16];
    for line in 0..16 {
        for d in 0..4 {
            let node = &block[4 * line + d];
            let (wv, ws) = (w[0].value[d], w[0].slope[d]);
            for q in 0..PADDED {
                line_value[line][q] += wv * node[q];
                line_slope[line][q] += ws * node[q];
            }
        }
    }

    // along vds: per vbs plane, the value and its vgs and vds slopes
    let mut plane_value = [[0.0; PADDED]; 4];
    let mut plane_vgs   = [[0.0; PADDED]; 4];
    let mut plane_vds   = [[0.0; PADDED]; 4];
    for b in 0..4 {
        for c in 0..4 {
            let (wv, ws) = (w[1].value[c], w[1].slope[c]);
            let (lv, ls) = (&line_value[4 * b + c], &line_slope[4 * b + c]);
            for q in 0..PADDED {
                plane_value[b][q] += wv * lv[q];
                plane_vgs[b][q]   += wv * ls[q];
                plane_vds[b][q]   += ws * lv[q];
            }
        }
    }

    // along vbs
    let mut value = [0.0; WIDTH];
    let mut grad  = [[0.0; 3]; WIDTH];
    for b in 0..4 {
        let (wv, ws) = (w[2].value[b], w[2].slope[b]);
        for q in 0..WIDTH {
            value[q]   += wv * plane_value[b][q];
            grad[q][0] += wv * plane_vgs[b][q];
            grad[q][1] += wv * plane_vds[b][q];
            grad[q][2] += ws * plane_value[b][q];
        }
    }
    (value, grad)
}

/// Axis indices (vgs, vds, vbs, shift) of point number `k`.
pub fn point_indices(axes: &[Axis; 4], k: usize) -> [usize; 4] {
    let g = k % axes[0].len();
    let rest = k / axes[0].len();
    let d = rest % axes[1].len();
    let rest = rest / axes[1].len();
    let b = rest % axes[2].len();
    [g, d, b, rest / axes[2].len()]
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn both_contraction_paths_give_the_same_bits() {
        let mut state = 0x2545_f491_4f6c_dd1d_u64;
        let mut next = || {
            state ^= state << 13;
            state ^= state >> 7;
            state ^= state << 17;
            (state >> 11) as f64 / (1u64 << 53) as f64 - 0.5
        };
        for _ in 0..20 {
            let mut block = [[0.0; PADDED]; BLOCK];
            for node in block.iter_mut() {
                for q in node.iter_mut().take(WIDTH) {
                    *q = next() * 10f64.powi((next() * 20.0) as i32);
                }
            }
            let w: [Weights; 3] = std::array::from_fn(|_| Weights {
                start: 0,
                value: std::array::from_fn(|_| next()),
                slope: std::array::from_fn(|_| 100.0 * next()),
            });
            let plain = contract_plain(&block, &w);
            let chosen = contract(&block, &w);
            assert_eq!(plain.0.map(f64::to_bits), chosen.0.map(f64::to_bits));
            assert_eq!(plain.1.map(|g| g.map(f64::to_bits)), chosen.1.map(|g| g.map(f64::to_bits)));
        }
    }
}
