use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;

use anyhow::{Context, Result, bail};

use crate::characterise::{self, Entry, Prepared, Setup};
use crate::grid::{self, ANCHOR_SUPPLIES, ANCHOR_TEMPERATURES, CellGrid, FlavourGrid, Grid, Interpolation, Run, StateCentre};
use crate::interp;
use crate::kit::{Corner, Flavour, Process};
use crate::logic::{self, Arc, Sense};
use crate::ngspice::{self, Job, Values};
use crate::shipped;
use crate::tables::{Table, TimingArc};

/// the corners at which breakpoints are inserted: reference, slowest and fastest anchor
pub fn grid_corners() -> Result<Vec<Corner>> {
    Ok(vec![
        Corner::REFERENCE,
        Corner::new(Process::TT, 0.35, -40.0)?,
        Corner::new(Process::TT, 0.90, -40.0)?,
    ])
}

/// the stage as run: command line, commit and date
pub fn provenance(stage: &str) -> Result<Run> {
    let command = std::env::args().collect::<Vec<_>>().join(" ");
    let output = |program: &str, args: &[&str]| -> Result<String> {
        let out = Command::new(program).args(args).output().with_context(|| format!("running {program}"))?;
        if !out.status.success() {
            bail!("{program} {} failed", args.join(" "));
        }
        Ok(String::from_utf8_lossy(&out.stdout).trim().to_string())
    };
    Ok(Run {
        stage: stage.to_string(),
        command,
        commit: output("git", &["describe", "--always", "--dirty", "--abbrev=10"])?,
        date: output("date", &["-u", "+%Y-%m-%d"])?,
    })
}

fn by_flavour(cells: &[String]) -> Result<BTreeMap<Flavour, Vec<String>>> {
    let mut groups: BTreeMap<Flavour, Vec<String>> = BTreeMap::new();
    for cell in cells {
        groups.entry(Flavour::of_cell(cell)?).or_default().push(cell.clone());
    }
    Ok(groups)
}

/// output edges of one arc run with leakage left in the energies, which the grid does not judge
fn edges(values: &Values, job: &Job, positive: bool, load: f64, setup: &Setup, window: &crate::deck::Window) -> Result<Entry> {
    characterise::entry(values, &job.name, positive, load, setup.corner.vdd, window, 0.0, 0.0)
}

const QUANTITIES: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
const ENERGY_TABLES: [&str; 2] = ["rise_power", "fall_power"];

fn quantity<'a>(arc: &'a TimingArc, name: &str) -> Result<&'a Table> {
    Ok(match name {
        "cell_rise" => &arc.cell_rise,
        "cell_fall" => &arc.cell_fall,
        "rise_transition" => &arc.rise_transition,
        "fall_transition" => &arc.fall_transition,
        "rise_power" => &arc.rise_power,
        "fall_power" => &arc.fall_power,
        _ => bail!("no table {name}"),
    })
}

/// relative part of the bound on internal energy
pub const ENERGY_RELATIVE: f64 = 0.05;

/// error allowed at a centre: the relative part of the run's value or the absolute part, the larger
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bound {
    pub relative: f64,
    pub absolute: f64,
}

impl Bound {
    /// the interpolation's share of 5 % or 2 ps in delay and slew
    pub const SHARE: Bound = Bound { relative: interp::SHARE_RELATIVE, absolute: interp::SHARE_ABSOLUTE_PS };

    /// 5 % or the flavour's internal-energy floor, fJ
    pub fn energy(floor_fj: f64) -> Result<Bound> {
        if !(floor_fj.is_finite() && floor_fj > 0.0) {
            bail!("internal-energy floor {floor_fj} fJ is not a positive number");
        }
        Ok(Bound { relative: ENERGY_RELATIVE, absolute: floor_fj })
    }

    pub fn allowed(&self, measured: f64) -> f64 {
        (self.relative * measured.abs()).max(self.absolute)
    }

    /// a miss needs the error past both parts; a value that is not a number misses
    pub fn misses(&self, measured: f64, interpolated: f64) -> bool {
        if !measured.is_finite() || !interpolated.is_finite() {
            return true;
        }
        (interpolated - measured).abs() > self.allowed(measured)
    }
}

/// what a grid choice judges at the table centres
#[derive(Clone, Debug, PartialEq)]
pub enum Judging {
    /// cell_rise, cell_fall, rise_transition and fall_transition, to the interpolation's share
    Timing,
    /// rise_power and fall_power, to 5 % or the internal-energy floor of the cell's flavour (fJ)
    Energy(BTreeMap<Flavour, f64>),
}

impl Judging {
    pub fn tables(&self) -> &'static [&'static str] {
        match self {
            Judging::Timing => &QUANTITIES,
            Judging::Energy(_) => &ENERGY_TABLES,
        }
    }

    pub fn bound(&self, flavour: Flavour) -> Result<Bound> {
        match self {
            Judging::Timing => Ok(Bound::SHARE),
            Judging::Energy(floors) => Bound::energy(*floors.get(&flavour).with_context(|| format!("no internal-energy floor of flavour {}", flavour.name()))?),
        }
    }

    /// words for the table's head: what the error is over, and its unit
    pub fn words(&self) -> (&'static str, &'static str) {
        match self {
            Judging::Timing => ("share", "ps"),
            Judging::Energy(_) => ("bound", "fJ"),
        }
    }
}

/// one run per arc state of every cell, each at the given slew and the cell's largest load
struct Slowest {
    slew_ps: f64,
    label: String,
}

fn slowest_output_slew(setups: &[(&Setup, Vec<Prepared>, f64)], runs: &Path, jobs: usize) -> Result<Vec<Slowest>> {
    let mut list = Vec::new();
    let mut meta = Vec::new();
    for (index, (setup, prepared, slew)) in setups.iter().enumerate() {
        let slew = *slew;
        for cell in prepared {
            let load = *cell.loads.last().context("empty load axis")?;
            for arc in &cell.arcs {
                let (job, window) = characterise::arc_job(setup, cell, arc, slew, load)?;
                meta.push((index, window, arc.sense == Sense::PositiveUnate, load, slew));
                list.push(job);
            }
        }
    }
    let results = ngspice::run_all(&list, runs, jobs);
    let mut best: Vec<Option<Slowest>> = (0..setups.len()).map(|_| None).collect();
    let mut failed = Vec::new();
    for ((result, job), (index, window, positive, load, slew)) in results.into_iter().zip(&list).zip(meta) {
        let values = match result {
            Ok(values) => values,
            Err(error) => {
                failed.push(format!("{error:#}"));
                continue;
            }
        };
        let entry = edges(&values, job, positive, load, setups[index].0, &window)?;
        for (value, edge) in [(entry.slew_rise, "rise"), (entry.slew_fall, "fall")] {
            if best[index].as_ref().is_none_or(|b| value > b.slew_ps) {
                best[index] = Some(Slowest { slew_ps: value, label: format!("{} {edge} from {slew} ps", job.name) });
            }
        }
    }
    if !failed.is_empty() {
        bail!("{} runs failed:\n{}", failed.len(), failed.join("\n"));
    }
    best.into_iter().map(|b| b.context("no arc state to measure")).collect()
}

/// the reference slew axis of each flavour, doubled past 320 ps until it covers its own slowest output slew
pub fn extend(cells: &[String], runs: &Path, jobs: usize) -> Result<Grid> {
    let mut grid = Grid {
        generator: "shard grid".to_string(),
        run: vec![provenance("extend")?],
        interpolation: Interpolation {
            definition: grid::INTERPOLATION.to_string(),
            supplies: ANCHOR_SUPPLIES.to_vec(),
            temperatures: ANCHOR_TEMPERATURES.to_vec(),
        },
        flavour: BTreeMap::new(),
        cell: BTreeMap::new(),
    };
    for (flavour, names) in by_flavour(cells)? {
        let mut slews: Option<Vec<f64>> = None;
        for name in &names {
            let (cell_slews, loads) = shipped::shipped_index(name)?;
            match &slews {
                None => slews = Some(cell_slews.clone()),
                Some(axis) if *axis != cell_slews => bail!("{name}: shipped slew axis differs from its flavour's"),
                Some(_) => {}
            }
            grid.cell.insert(name.clone(), CellGrid::new(cell_slews, loads));
        }
        let mut axis = slews.context("no cells")?;
        grid.flavour.insert(flavour.name().to_string(), FlavourGrid { slews: axis.clone(), slowest_ps: 0.0, slowest: String::new(), k: Vec::new() });

        loop {
            let setup = Setup::with_grid(Corner::REFERENCE, flavour, runs, jobs, grid.clone(), 1.0)?;
            let prepared = names.iter().map(|name| characterise::prepare(&setup, name)).collect::<Result<Vec<_>>>()?;
            let last = *axis.last().context("empty axis")?;
            let slowest = slowest_output_slew(&[(&setup, prepared, last)], runs, jobs)?.remove(0);
            eprintln!("{}: slowest output slew {:.1} ps with the axis ending at {last} ps ({})", flavour.name(), slowest.slew_ps, slowest.label);
            let entry = grid.flavour.get_mut(flavour.name()).context("flavour")?;
            entry.slowest_ps = slowest.slew_ps;
            entry.slowest = slowest.label;
            if slowest.slew_ps <= last {
                break;
            }
            axis.push(2.0 * last);
            entry.slews = axis.clone();
            for name in &names {
                grid.cell.get_mut(name).context("cell")?.slews = axis.clone();
            }
        }
    }
    grid.check()?;
    Ok(grid)
}

/// The next k to try: the measured one after the first pass, then the secant's fixed point in
/// ln k over the last two passes, because the slowest output slew grows with the input slew and a
/// plain iteration closes only about half its gap each pass.
pub fn next_try(history: &[(f64, f64)]) -> f64 {
    match history {
        [] => f64::NAN,
        [.., (x1, y1), (x2, y2)] if (x2 - x1).abs() > 1e-9 => {
            let slope = (y2 - y1) / (x2 - x1);
            if slope < 0.95 { ((y2 - slope * x2) / (1.0 - slope)).exp() } else { y2.exp() }
        }
        [.., (_, y)] => y.exp(),
    }
}

/// first guess of k, from the supply alone
fn guess(vdd: f64) -> f64 {
    (0.7 / vdd).powi(3)
}

/// convergence of the fixed point k = S(k) / S(tt)
const K_TOLERANCE: f64 = 0.01;
const K_PASSES: usize = 8;

/// window scale of the k study over the k being tried, so the window outlasts the slowest edge
const K_WINDOW: f64 = 1.5;

pub struct KRow {
    pub flavour: Flavour,
    pub vdd: f64,
    pub temp: f64,
    pub k: f64,
    pub slowest_ps: f64,
    pub axis_end_ps: f64,
    pub passes: usize,
    pub label: String,
}

/// the slew factor of every flavour at every anchor, by fixed-point passes
pub fn measure_k(grid: &mut Grid, cells: &[String], runs: &Path, jobs: usize) -> Result<Vec<KRow>> {
    struct Point {
        flavour: Flavour,
        t: usize,
        v: usize,
        k: f64,
        /// (ln k tried, ln k measured) of every pass
        history: Vec<(f64, f64)>,
        passes: usize,
        done: bool,
        slowest_ps: f64,
        label: String,
    }
    let groups = by_flavour(cells)?;
    let mut points = Vec::new();
    for flavour in groups.keys() {
        for t in 0..ANCHOR_TEMPERATURES.len() {
            for v in 0..ANCHOR_SUPPLIES.len() {
                let reference = ANCHOR_SUPPLIES[v] == 0.70 && ANCHOR_TEMPERATURES[t] == 25.0;
                let slowest = grid.flavour[flavour.name()].slowest_ps;
                points.push(Point {
                    flavour: *flavour,
                    t,
                    v,
                    k: if reference { 1.0 } else { guess(ANCHOR_SUPPLIES[v]) },
                    history: Vec::new(),
                    passes: 0,
                    done: reference,
                    slowest_ps: if reference { slowest } else { 0.0 },
                    label: if reference { grid.flavour[flavour.name()].slowest.clone() } else { String::new() },
                });
            }
        }
    }

    for _ in 0..K_PASSES {
        let open: Vec<usize> = (0..points.len()).filter(|&i| !points[i].done).collect();
        if open.is_empty() {
            break;
        }
        let mut setups = Vec::new();
        for &i in &open {
            let point = &points[i];
            let corner = Corner::new(Process::TT, ANCHOR_SUPPLIES[point.v], ANCHOR_TEMPERATURES[point.t])?;
            let setup = Setup::with_grid(corner, point.flavour, runs, jobs, grid.clone(), K_WINDOW * point.k)?;
            setups.push(setup);
        }
        let mut pairs = Vec::new();
        for (setup, &i) in setups.iter().zip(&open) {
            let prepared = groups[&points[i].flavour]
                .iter()
                .map(|name| characterise::prepare(setup, name))
                .collect::<Result<Vec<_>>>()?;
            let last = *grid.flavour[points[i].flavour.name()].slews.last().context("empty axis")?;
            pairs.push((setup, prepared, grid::scale(&[last], points[i].k)[0]));
        }
        let found = slowest_output_slew(&pairs, runs, jobs)?;
        for (slowest, &i) in found.into_iter().zip(&open) {
            let point = &mut points[i];
            let reference = grid.flavour[point.flavour.name()].slowest_ps;
            let k = slowest.slew_ps / reference;
            point.passes += 1;
            point.done = (k / point.k - 1.0).abs() < K_TOLERANCE;
            eprintln!(
                "{} at {} V, {} C: k {:.4} -> {:.4} ({})",
                point.flavour.name(),
                ANCHOR_SUPPLIES[point.v],
                ANCHOR_TEMPERATURES[point.t],
                point.k,
                k,
                slowest.label
            );
            point.history.push((point.k.ln(), k.ln()));
            point.k = if point.done { k } else { next_try(&point.history) };
            point.slowest_ps = slowest.slew_ps;
            point.label = slowest.label;
        }
    }
    if let Some(point) = points.iter().find(|p| !p.done) {
        bail!(
            "k of flavour {} at {} V, {} C did not settle within {K_PASSES} passes",
            point.flavour.name(),
            ANCHOR_SUPPLIES[point.v],
            ANCHOR_TEMPERATURES[point.t]
        );
    }

    let mut rows = Vec::new();
    for flavour in groups.keys() {
        let mut k = vec![vec![0.0; ANCHOR_SUPPLIES.len()]; ANCHOR_TEMPERATURES.len()];
        for point in points.iter().filter(|p| p.flavour == *flavour) {
            k[point.t][point.v] = point.k;
            let last = *grid.flavour[flavour.name()].slews.last().context("axis")?;
            rows.push(KRow {
                flavour: *flavour,
                vdd: ANCHOR_SUPPLIES[point.v],
                temp: ANCHOR_TEMPERATURES[point.t],
                k: point.k,
                slowest_ps: point.slowest_ps,
                axis_end_ps: grid::scale(&[last], point.k)[0],
                passes: point.passes,
                label: point.label.clone(),
            });
        }
        grid.flavour.get_mut(flavour.name()).context("flavour")?.k = k;
    }
    grid.run.push(provenance("k")?);
    grid.check()?;
    Ok(rows)
}

pub fn k_table(rows: &[KRow]) -> String {
    let mut text = String::from("| flavour | supply V | temperature C | k | slowest output slew ps | axis end ps | passes | slowest arc |\n|---|---|---|---|---|---|---|---|\n");
    for row in rows {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {:.4} | {:.1} | {:.1} | {} | {} |",
            row.flavour.name(),
            row.vdd,
            row.temp,
            row.k,
            row.slowest_ps,
            row.axis_end_ps,
            row.passes,
            row.label
        );
    }
    text
}

/// The signed error that linear interpolation over interval `i` of an axis makes at the interval's
/// centre, interpolated less true, h^2/8 times the second derivative, which is averaged over the
/// stencils of the nearest three breakpoints on either side. Zero on an axis of two points.
pub fn curvature_error(axis: &[f64], values: &[f64], i: usize) -> f64 {
    if axis.len() < 3 || i + 1 >= axis.len() {
        return 0.0;
    }
    let second = |a: usize| {
        let (x0, x1, x2) = (axis[a], axis[a + 1], axis[a + 2]);
        let d1 = (values[a + 1] - values[a]) / (x1 - x0);
        let d2 = (values[a + 2] - values[a + 1]) / (x2 - x1);
        2.0 * (d2 - d1) / (x2 - x0)
    };
    let mut estimates = Vec::new();
    if i >= 1 {
        estimates.push(second(i - 1));
    }
    if i + 2 < axis.len() {
        estimates.push(second(i));
    }
    let h = axis[i + 1] - axis[i];
    h * h / 8.0 * estimates.iter().sum::<f64>() / estimates.len() as f64
}

/// Which axes to split for a centre whose bilinear value misses by `error` (bilinear less ngspice)
/// where `allowed` is the share. The slew axis's own part comes from the grid's curvature and the
/// load axis gets the rest, and a split quarters its part. The single split that brings the
/// centre within 0.8 of the share with the smaller error is taken, else both. Returns (slew, load).
pub fn split_choice(error: f64, along_slew: f64, allowed: f64) -> (bool, bool) {
    let along_load = error - along_slew;
    let after_slew = (0.25 * along_slew + along_load).abs();
    let after_load = (along_slew + 0.25 * along_load).abs();
    let target = 0.8 * allowed;
    match (after_slew <= target, after_load <= target) {
        (true, true) => (after_slew <= after_load, after_slew > after_load),
        (true, false) => (true, false),
        (false, true) => (false, true),
        (false, false) => (true, true),
    }
}

/// most pieces that one round cuts an interval into
pub const MOST_PIECES: usize = 4;

/// How many pieces to cut the slew interval into for a centre of an energy table that misses by
/// `error` (lookup less run). The error is shared between the axes as their own curvature
/// estimates are, n pieces divide the slew part by n^2, and the centre must come within 0.8 of
/// the allowed error with the load part left as it is. Energy cuts no load interval: its
/// curvature lies along the input slew, and a load breakpoint adds a column to every row. Where
/// the load part alone passes that target, no slew cut cures the centre, and the slew part is
/// brought within the target on its own. At most `MOST_PIECES` a round.
pub fn pieces_choice(error: f64, along_slew: f64, along_load: f64, allowed: f64) -> usize {
    let (a, b) = (along_slew.abs(), along_load.abs());
    let slew_share = if a + b > 0.0 { a / (a + b) } else { 0.5 };
    let slew_part = error.abs() * slew_share;
    let load_part = error.abs() - slew_part;
    let target = 0.8 * allowed;
    let budget = if target - load_part > 0.0 { target - load_part } else { target };
    if !(slew_part > 0.0 && budget > 0.0) {
        return 1;
    }
    let pieces = (slew_part / budget).sqrt().ceil();
    if pieces.is_finite() { (pieces as usize).clamp(1, MOST_PIECES) } else { MOST_PIECES }
}

/// the breakpoints that cut the interval from `a` to `b` into `pieces`, six digits each
fn cuts(a: f64, b: f64, pieces: usize) -> Vec<f64> {
    (1..pieces).map(|m| format!("{:.5e}", a + (b - a) * m as f64 / pieces as f64).parse().unwrap_or(f64::NAN)).collect()
}

/// worst centre of one cell at one corner, as error over its allowed share
#[derive(Clone, Debug)]
pub struct Worst {
    pub ratio: f64,
    pub measured: f64,
    pub interpolated: f64,
    pub label: String,
}

pub struct CellChoice {
    pub cell: String,
    pub rounds: usize,
    pub inserted_slews: Vec<f64>,
    pub inserted_loads: Vec<f64>,
    pub worst: BTreeMap<String, Worst>,
    /// centre values that miss, default arcs included
    pub misses: usize,
    pub default_misses: usize,
    /// of those, transitions of a default arc, which never choose a split
    pub default_transition_misses: usize,
    /// grid size after the choice, slews by loads
    pub size: (usize, usize),
    /// worst centre of each arc state over the corners, default arcs apart
    pub states: Vec<StateCentre>,
    /// every centre judged in the last round, a CSV line each (`CENTRE_COLUMNS`)
    pub rows: Vec<String>,
}

pub const CENTRE_COLUMNS: &str = "cell,arc,table,corner,slew_ps,load_ff,lookup,ngspice,allowed,ratio,misses,slew_pieces,load_pieces";

fn midpoint(a: f64, b: f64) -> f64 {
    format!("{:.5e}", 0.5 * (a + b)).parse().unwrap_or(f64::NAN)
}

/// cuts each listed interval of the axis into its pieces; returns the breakpoints added
fn cut_axis(axis: &mut Vec<f64>, pieces: &BTreeMap<usize, usize>) -> Vec<f64> {
    let mut added = Vec::new();
    for (&i, &n) in pieces.iter().rev() {
        let new = if n == 2 { vec![midpoint(axis[i], axis[i + 1])] } else { cuts(axis[i], axis[i + 1], n) };
        for (offset, value) in new.iter().enumerate() {
            axis.insert(i + 1 + offset, *value);
        }
        added.extend(new);
    }
    added
}

/// whether a miss of the named table may split: every one but a default arc's transitions
fn chooses_split(default: bool, table: &str) -> bool {
    !(default && table.ends_with("_transition"))
}

fn centres_of(axis: &[f64]) -> Vec<f64> {
    axis.windows(2).map(|pair| 0.5 * (pair[0] + pair[1])).collect()
}

/// keeps the worst centre of each arc state, the first of equals
pub fn keep_worst(states: &mut Vec<StateCentre>, centre: StateCentre) {
    let same = |s: &StateCentre| s.cell == centre.cell && s.input == centre.input && s.output == centre.output && s.side == centre.side;
    match states.iter().position(same) {
        Some(f) if centre.ratio > states[f].ratio => states[f] = centre,
        Some(_) => {}
        None => states.push(centre),
    }
}

/// bilinear lookup at one table centre against ngspice there
#[derive(Clone, Debug, PartialEq)]
pub struct Centre {
    pub slew_interval: usize,
    pub load_interval: usize,
    pub measured: f64,
    pub interpolated: f64,
    pub ratio: f64,
    pub misses: bool,
    /// pieces to cut each axis's interval into for a miss, (slew, load): two for a split under
    /// the halving rule of delay and slew, up to `MOST_PIECES` of the slew interval under that of
    /// energy, one for an axis left whole
    pub pieces: (usize, usize),
}

/// every centre of one table, from its grid values and the ngspice value at each centre
pub fn judge(slews: &[f64], loads: &[f64], table: &[Vec<f64>], centres: &[Vec<f64>], bound: Bound) -> Result<Vec<Centre>> {
    judge_with(slews, loads, table, centres, bound, false)
}

/// the same, choosing pieces by `pieces_choice` when `in_pieces`, else halves by `split_choice`
pub fn judge_with(slews: &[f64], loads: &[f64], table: &[Vec<f64>], centres: &[Vec<f64>], bound: Bound, in_pieces: bool) -> Result<Vec<Centre>> {
    let (rows, columns) = (slews.len(), loads.len());
    if rows < 2 || columns < 2 {
        bail!("a {rows} by {columns} grid has no centre");
    }
    if centres.len() != rows - 1 || centres.iter().any(|row| row.len() != columns - 1) {
        bail!("centre values are not {} by {} for a {rows} by {columns} grid", rows - 1, columns - 1);
    }
    let (centre_slews, centre_loads) = (centres_of(slews), centres_of(loads));
    let mut judged = Vec::new();
    for i in 0..rows - 1 {
        for j in 0..columns - 1 {
            let measured = centres[i][j];
            let interpolated = interp::bilinear(slews, loads, table, centre_slews[i], centre_loads[j])?;
            let misses = bound.misses(measured, interpolated);
            let pieces = if misses {
                let column_a: Vec<f64> = (0..rows).map(|r| table[r][j]).collect();
                let column_b: Vec<f64> = (0..rows).map(|r| table[r][j + 1]).collect();
                let along_slew = 0.5 * (curvature_error(slews, &column_a, i) + curvature_error(slews, &column_b, i));
                if in_pieces {
                    let along_load = 0.5 * (curvature_error(loads, &table[i], j) + curvature_error(loads, &table[i + 1], j));
                    (pieces_choice(interpolated - measured, along_slew, along_load, bound.allowed(measured)), 1)
                } else {
                    let split = split_choice(interpolated - measured, along_slew, bound.allowed(measured));
                    (1 + split.0 as usize, 1 + split.1 as usize)
                }
            } else {
                (1, 1)
            };
            let ratio = (interpolated - measured).abs() / bound.allowed(measured);
            judged.push(Centre { slew_interval: i, load_interval: j, measured, interpolated, ratio, misses, pieces });
        }
    }
    Ok(judged)
}

/// The default arc of one pin on the grid and at the centres, each formed by the library's own
/// rule from the states' runs there. Its centre value is therefore the worst state's run at the
/// centre, and the rule is judged where the worst state changes between neighbouring entries.
pub fn default_at_centres(pin: &str, sense: Sense, slews: &[f64], loads: &[f64], grid: &[(&Arc, &Vec<Vec<Entry>>)], centres: &[(&Arc, &Vec<Vec<Entry>>)]) -> Result<(TimingArc, TimingArc)> {
    let shape = |states: &[(&Arc, &Vec<Vec<Entry>>)], rows: usize, columns: usize| {
        states.iter().all(|(_, entries)| entries.len() == rows && entries.iter().all(|row| row.len() == columns))
    };
    if slews.len() < 2 || loads.len() < 2 {
        bail!("pin {pin}: a {} by {} grid has no centre", slews.len(), loads.len());
    }
    if grid.len() != centres.len() || !shape(grid, slews.len(), loads.len()) || !shape(centres, slews.len() - 1, loads.len() - 1) {
        bail!("pin {pin}: the states' grid and centre runs do not match the {} by {} grid", slews.len(), loads.len());
    }
    let on_grid = characterise::default_arc(pin, sense, grid, slews, loads)?;
    let at_centres = characterise::default_arc(pin, sense, centres, &centres_of(slews), &centres_of(loads))?;
    Ok((on_grid, at_centres))
}

/// breakpoints inserted where bilinear interpolation at a table centre misses ngspice
/// With `split` false the grid is only judged: one round, no breakpoint inserted, no run recorded.
#[allow(clippy::too_many_arguments)]
pub fn insert(grid: &mut Grid, cells: &[String], corners: &[Corner], rounds: usize, split: bool, judging: &Judging, runs: &Path, jobs: usize) -> Result<Vec<CellChoice>> {
    let original: BTreeMap<String, CellGrid> = cells
        .iter()
        .map(|c| grid.cell.get(c).cloned().map(|g| (c.clone(), g)).with_context(|| format!("{c}: not in the grid")))
        .collect::<Result<_>>()?;
    let mut open: BTreeSet<String> = cells.iter().cloned().collect();
    let mut choices: BTreeMap<String, CellChoice> = cells
        .iter()
        .map(|c| (c.clone(), CellChoice { cell: c.clone(), rounds: 0, inserted_slews: Vec::new(), inserted_loads: Vec::new(), worst: BTreeMap::new(), misses: 0, default_misses: 0, default_transition_misses: 0, size: (0, 0), states: Vec::new(), rows: Vec::new() }))
        .collect();

    for _ in 0..rounds {
        if open.is_empty() {
            break;
        }

        // grid points and centres of every open cell at every corner
        struct Batch {
            cell: String,
            corner: usize,
            arcs: Vec<Arc>,
            inputs: Vec<String>,
            outputs: Vec<String>,
            slews: Vec<f64>,
            loads: Vec<f64>,
            start: usize,
        }
        let mut list = Vec::new();
        let mut meta = Vec::new();
        let mut batches = Vec::new();
        let mut setups = Vec::new();
        for corner in corners {
            let mut per_flavour = BTreeMap::new();
            for name in &open {
                let flavour = Flavour::of_cell(name)?;
                if !per_flavour.contains_key(&flavour) {
                    let k = grid.k_at(flavour, corner)?;
                    per_flavour.insert(flavour, Setup::with_grid(corner.clone(), flavour, runs, jobs, grid.clone(), k)?);
                }
            }
            setups.push(per_flavour);
        }
        let mut prepared_all = Vec::new();
        for (c, _) in corners.iter().enumerate() {
            for name in &open {
                let setup = &setups[c][&Flavour::of_cell(name)?];
                prepared_all.push((c, characterise::prepare(setup, name)?));
            }
        }
        // energy is read as the library reads it, with each state's leakage taken out
        let mut levels = Vec::new();
        for (c, prepared) in &prepared_all {
            levels.push(match judging {
                Judging::Timing => None,
                Judging::Energy(_) => Some(characterise::first_levels(&setups[*c][&Flavour::of_cell(&prepared.cell.name)?], prepared)?),
            });
        }
        for (p, (c, prepared)) in prepared_all.iter().enumerate() {
            let setup = &setups[*c][&Flavour::of_cell(&prepared.cell.name)?];
            let start = list.len();
            // energy is judged on the breakpoints of the internal-energy tables
            let (slews, loads) = match judging {
                Judging::Timing => (&prepared.slews, &prepared.loads),
                Judging::Energy(_) => (&prepared.power_slews, &prepared.power_loads),
            };
            let mut points = Vec::new();
            for &s in slews {
                for &l in loads {
                    points.push((s, l));
                }
            }
            for i in 0..slews.len() - 1 {
                for j in 0..loads.len() - 1 {
                    points.push((0.5 * (slews[i] + slews[i + 1]), 0.5 * (loads[j] + loads[j + 1])));
                }
            }
            for (a, arc) in prepared.arcs.iter().enumerate() {
                for &(s, l) in &points {
                    let (job, window) = characterise::arc_job(setup, prepared, arc, s, l)?;
                    meta.push((*c, p, a, window, l));
                    list.push(job);
                }
            }
            batches.push(Batch {
                cell: prepared.cell.name.clone(),
                corner: *c,
                arcs: prepared.arcs.clone(),
                inputs: prepared.function.inputs.clone(),
                outputs: prepared.function.outputs.clone(),
                slews: slews.clone(),
                loads: loads.clone(),
                start,
            });
        }
        eprintln!("grid choice: {} runs for {} cells", list.len(), open.len());
        let results = ngspice::run_all(&list, runs, jobs);
        let mut failed = Vec::new();
        let mut read = Vec::with_capacity(list.len());
        for ((result, job), (c, p, a, window, load)) in results.into_iter().zip(&list).zip(&meta) {
            match result {
                Ok(values) => {
                    let prepared = &prepared_all[*p].1;
                    let setup = &setups[*c][&Flavour::of_cell(&prepared.cell.name)?];
                    let arc = &prepared.arcs[*a];
                    read.push(match &levels[*p] {
                        Some(levels) => characterise::state_entry(prepared, levels, arc, &values, &job.name, window, *load, setup.corner.vdd)?,
                        None => edges(&values, job, arc.sense == Sense::PositiveUnate, *load, setup, window)?,
                    });
                }
                Err(error) => failed.push(format!("{error:#}")),
            }
        }
        if !failed.is_empty() {
            bail!("{} runs failed:\n{}", failed.len(), failed.join("\n"));
        }

        // bilinear at every centre against the run there, every arc state and every default arc
        // pieces of each interval to cut, the most that any miss asks
        let mut split_slews: BTreeMap<String, BTreeMap<usize, usize>> = BTreeMap::new();
        let mut split_loads: BTreeMap<String, BTreeMap<usize, usize>> = BTreeMap::new();
        let in_pieces = matches!(judging, Judging::Energy(_));
        for batch in &batches {
            let (rows, columns) = (batch.slews.len(), batch.loads.len());
            let per_arc = rows * columns + (rows - 1) * (columns - 1);
            let choice = choices.get_mut(&batch.cell).context("cell")?;
            let corner_name = corners[batch.corner].name();
            let (centre_slews, centre_loads) = (centres_of(&batch.slews), centres_of(&batch.loads));

            let mut grids = Vec::new();
            let mut centres = Vec::new();
            for a in 0..batch.arcs.len() {
                let base = batch.start + a * per_arc;
                grids.push((0..rows).map(|i| read[base + i * columns..base + (i + 1) * columns].to_vec()).collect::<Vec<_>>());
                let middle = base + rows * columns;
                centres.push((0..rows - 1).map(|i| read[middle + i * (columns - 1)..middle + (i + 1) * (columns - 1)].to_vec()).collect::<Vec<_>>());
            }

            // label, tables on the grid and at the centres, default or not
            let mut tables: Vec<(String, TimingArc, TimingArc, bool)> = Vec::new();
            for (a, arc) in batch.arcs.iter().enumerate() {
                let label = list[batch.start + a * per_arc].name.split(" slew").next().unwrap_or("").to_string();
                let on_grid = characterise::state_arc(arc, &grids[a], &batch.slews, &batch.loads);
                let at_centres = characterise::state_arc(arc, &centres[a], &centre_slews, &centre_loads);
                tables.push((label, on_grid, at_centres, false));
            }
            // a default arc of one state is that state's table, already judged above
            for output in &batch.outputs {
                for pin in &batch.inputs {
                    let grid_states = characterise::pin_states(&batch.arcs, &grids, pin, output);
                    if grid_states.len() < 2 {
                        continue;
                    }
                    let centre_states = characterise::pin_states(&batch.arcs, &centres, pin, output);
                    let sense = logic::default_sense(&batch.arcs, pin, output);
                    let (on_grid, at_centres) = default_at_centres(pin, sense, &batch.slews, &batch.loads, &grid_states, &centre_states)
                        .with_context(|| format!("{} at {corner_name}", batch.cell))?;
                    tables.push((format!("{} {pin} default", batch.cell), on_grid, at_centres, true));
                }
            }

            let reference = &original[&batch.cell];
            let bound = judging.bound(Flavour::of_cell(&batch.cell)?)?;
            for (t, (label, on_grid, at_centres, default)) in tables.iter().enumerate() {
                for name in judging.tables() {
                    let judged = judge_with(&batch.slews, &batch.loads, &quantity(on_grid, name)?.values, &quantity(at_centres, name)?.values, bound, in_pieces)
                        .with_context(|| format!("{label} {name} at {corner_name}"))?;
                    for centre in judged {
                        // the self-check's worst centres are those of delay and slew
                        if let Some(arc) = batch.arcs.get(t).filter(|_| !*default && *judging == Judging::Timing) {
                            let side = crate::deck::side_label(&arc.side);
                            let (i, j) = (centre.slew_interval, centre.load_interval);
                            keep_worst(
                                &mut choice.states,
                                StateCentre {
                                    cell: batch.cell.clone(),
                                    input: arc.input.clone(),
                                    output: arc.output.clone(),
                                    side,
                                    table: name.to_string(),
                                    corner: corner_name.clone(),
                                    slews: [reference.slews[i], reference.slews[i + 1]],
                                    loads: [reference.loads[j], reference.loads[j + 1]],
                                    ratio: crate::fit::rounded(centre.ratio),
                                },
                            );
                        }
                        let (s, l) = (centre_slews[centre.slew_interval], centre_loads[centre.load_interval]);
                        choice.rows.push(format!(
                            "{},\"{}\",{name},{corner_name},{s},{l},{:e},{:e},{:e},{:.4},{},{},{}",
                            batch.cell,
                            label.trim_start_matches(&format!("{} ", batch.cell)),
                            centre.interpolated,
                            centre.measured,
                            bound.allowed(centre.measured),
                            centre.ratio,
                            centre.misses,
                            centre.pieces.0,
                            centre.pieces.1
                        ));
                        let worst = choice.worst.entry(corner_name.clone()).or_insert(Worst { ratio: -1.0, measured: 0.0, interpolated: 0.0, label: String::new() });
                        if centre.ratio > worst.ratio {
                            *worst = Worst {
                                ratio: centre.ratio,
                                measured: centre.measured,
                                interpolated: centre.interpolated,
                                label: format!("{label} {name} at {s:.4} ps, {l:.4} fF"),
                            };
                        }
                        if !centre.misses {
                            continue;
                        }
                        choice.misses += 1;
                        if *default {
                            choice.default_misses += 1;
                        }
                        // Default transitions are counted but choose no split. Each is the envelope
                        // of its states' transitions, judged above state by state, and the points
                        // that its own misses need are left to the second insertion round.
                        if !chooses_split(*default, name) {
                            choice.default_transition_misses += 1;
                            continue;
                        }
                        for (pieces, interval, splits) in [
                            (centre.pieces.0, centre.slew_interval, &mut split_slews),
                            (centre.pieces.1, centre.load_interval, &mut split_loads),
                        ] {
                            if pieces > 1 {
                                let most = splits.entry(batch.cell.clone()).or_default().entry(interval).or_insert(1);
                                *most = (*most).max(pieces);
                            }
                        }
                    }
                }
            }
        }

        // this round's misses, for the log
        for choice in choices.values().filter(|c| open.contains(&c.cell)) {
            for (corner, worst) in &choice.worst {
                eprintln!(
                    "  {} at {corner}: {} misses ({} of default arcs, {} of their transitions), worst {:.2} of the {} ({})",
                    choice.cell, choice.misses, choice.default_misses, choice.default_transition_misses, worst.ratio, judging.words().0, worst.label
                );
            }
            eprintln!(
                "  {} cuts slew intervals {:?} and load intervals {:?} (interval: pieces)",
                choice.cell,
                split_slews.get(&choice.cell).cloned().unwrap_or_default(),
                split_loads.get(&choice.cell).cloned().unwrap_or_default()
            );
        }

        if !split {
            break;
        }

        // new breakpoints, in reference terms
        let mut still_open = BTreeSet::new();
        for name in &open {
            let choice = choices.get_mut(name).context("cell")?;
            choice.rounds += 1;
            let slews = split_slews.remove(name).unwrap_or_default();
            let loads = split_loads.remove(name).unwrap_or_default();
            if slews.is_empty() && loads.is_empty() {
                continue;
            }
            let cell = grid.cell.get_mut(name).context("cell")?;
            match judging {
                Judging::Timing => {
                    // the power axes, where energy made them, take every timing breakpoint too
                    for (axis, power, cut_at) in [(&mut cell.slews, &mut cell.power_slews, &slews), (&mut cell.loads, &mut cell.power_loads, &loads)] {
                        let added = cut_axis(axis, cut_at);
                        if !power.is_empty() {
                            let fresh: Vec<f64> = added.into_iter().filter(|v| !power.contains(v)).collect();
                            power.extend(fresh);
                            power.sort_by(f64::total_cmp);
                        }
                    }
                }
                Judging::Energy(_) => {
                    if cell.power_slews.is_empty() {
                        cell.power_slews = cell.slews.clone();
                    }
                    if cell.power_loads.is_empty() {
                        cell.power_loads = cell.loads.clone();
                    }
                    cut_axis(&mut cell.power_slews, &slews);
                    cut_axis(&mut cell.power_loads, &loads);
                    // an axis that energy left as it was is written once
                    if cell.power_loads == cell.loads {
                        cell.power_loads.clear();
                    }
                    if cell.power_slews == cell.slews {
                        cell.power_slews.clear();
                    }
                }
            }
            choice.misses = 0;
            choice.states.clear();
            choice.rows.clear();
            choice.default_misses = 0;
            choice.default_transition_misses = 0;
            choice.worst.clear();
            still_open.insert(name.clone());
        }
        open = still_open;
    }

    for (name, choice) in choices.iter_mut() {
        let axes = |cell: &CellGrid| -> (Vec<f64>, Vec<f64>) {
            match judging {
                Judging::Timing => (cell.slews.clone(), cell.loads.clone()),
                Judging::Energy(_) => (cell.power().0.to_vec(), cell.power().1.to_vec()),
            }
        };
        let (before_slews, before_loads) = axes(&original[name]);
        let (after_slews, after_loads) = axes(&grid.cell[name]);
        choice.inserted_slews = after_slews.iter().filter(|s| !before_slews.contains(s)).copied().collect();
        choice.inserted_loads = after_loads.iter().filter(|l| !before_loads.contains(l)).copied().collect();
        choice.size = (after_slews.len(), after_loads.len());
    }
    if split {
        grid.run.push(provenance(match judging {
            Judging::Timing => "insert",
            Judging::Energy(_) => "insert energy",
        })?);
    }
    grid.check()?;
    Ok(choices.into_values().collect())
}

/// the worst centre over every cell and corner judged, as error over its bound
pub fn worst_ratio(choices: &[CellChoice]) -> Result<f64> {
    let mut worst: Option<f64> = None;
    for choice in choices {
        for w in choice.worst.values() {
            if !w.ratio.is_finite() {
                bail!("{}: the error at {} is not a number", choice.cell, w.label);
            }
            worst = Some(worst.map_or(w.ratio, |v| v.max(w.ratio)));
        }
    }
    worst.context("no centre was judged")
}

pub fn insert_table(choices: &[CellChoice], corners: &[Corner], judging: &Judging) -> String {
    let (over, unit) = judging.words();
    let mut text = String::from("| cell | grid | rounds | slews inserted ps | loads inserted fF | open misses | of default arcs | of their transitions |");
    for corner in corners {
        let _ = write!(text, " worst at {} |", corner.name());
    }
    text.push('\n');
    text.push_str(&"|---".repeat(8 + corners.len()));
    text.push_str("|\n");
    for choice in choices {
        let list = |values: &[f64]| if values.is_empty() { "none".to_string() } else { values.iter().map(|v| v.to_string()).collect::<Vec<_>>().join(", ") };
        let _ = write!(
            text,
            "| {} | {}x{} | {} | {} | {} | {} | {} | {} |",
            choice.cell,
            choice.size.0,
            choice.size.1,
            choice.rounds,
            list(&choice.inserted_slews),
            list(&choice.inserted_loads),
            choice.misses,
            choice.default_misses,
            choice.default_transition_misses
        );
        for corner in corners {
            match choice.worst.get(&corner.name()) {
                Some(w) => {
                    let digits = if unit == "fJ" { 5 } else { 3 };
                    let _ = write!(text, " {:.2} of {over} ({:.digits$} against {:.digits$} {unit}, {}) |", w.ratio, w.interpolated, w.measured, w.label);
                }
                None => text.push_str(" not run |"),
            }
        }
        text.push('\n');
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn centre(side: &str, ratio: f64, corner: &str) -> StateCentre {
        StateCentre {
            cell: "NAND2xp5_ASAP7_75t_R".into(),
            input: "A".into(),
            output: "Y".into(),
            side: side.into(),
            table: "cell_rise".into(),
            corner: corner.into(),
            slews: [20.0, 40.0],
            loads: [1.44, 2.16],
            ratio,
        }
    }

    #[test]
    fn each_state_keeps_its_worst_centre_in_either_order() {
        let (low, high, other) = (centre("B=1", 0.4, "tt"), centre("B=1", 1.3, "tt_0p35v_m40c"), centre("B=0", 0.2, "tt"));
        for order in [[low.clone(), high.clone(), other.clone()], [high.clone(), other.clone(), low.clone()]] {
            let mut kept = Vec::new();
            for one in order {
                keep_worst(&mut kept, one);
            }
            assert_eq!(kept.len(), 2);
            assert!(kept.contains(&high) && kept.contains(&other));
        }
    }

    #[test]
    fn a_centres_file_that_is_not_whole_is_refused() {
        let file = grid::Centres {
            generator: "shard grid check".into(),
            run: Run { stage: "check".into(), command: "shard grid check".into(), commit: "test".into(), date: "test".into() },
            corners: vec!["tt".into(), "tt_0p35v_m40c".into()],
            state: vec![centre("B=1", 1.3, "tt_0p35v_m40c"), centre("B=0", 0.2, "tt")],
        };
        let text = file.text().unwrap();
        let read = grid::Centres::parse(&text, "c").unwrap();
        assert_eq!(read, file);
        assert_eq!(read.of("NAND2xp5_ASAP7_75t_R", "A", "Y", "B=0").unwrap().ratio, 0.2);
        assert!(read.of("NAND2xp5_ASAP7_75t_R", "B", "Y", "A=1").is_err());
        assert!(grid::Centres::parse(&text[..text.len() / 2], "c").is_err());
        let mut twice = file.clone();
        twice.state.push(centre("B=1", 0.1, "tt"));
        assert!(twice.check().is_err());
        let mut elsewhere = file.clone();
        elsewhere.state[0].corner = "tt_0p90v_m40c".into();
        assert!(elsewhere.check().is_err());
        let mut reversed = file.clone();
        reversed.state[0].slews = [40.0, 20.0];
        assert!(reversed.check().is_err());
        assert!(grid::Centres::load(std::path::Path::new("models/nokit_centres.toml")).is_err());
    }

    #[test]
    fn curvature_of_a_parabola() {
        // y = x^2 has y'' = 2, so linear interpolation over width h is h^2 / 4 high at the centre
        let axis = [1.0, 2.0, 4.0, 8.0];
        let values: Vec<f64> = axis.iter().map(|x| x * x).collect();
        assert!((curvature_error(&axis, &values, 0) - 0.25).abs() < 1e-12);
        assert!((curvature_error(&axis, &values, 2) - 4.0).abs() < 1e-12);
        let concave: Vec<f64> = axis.iter().map(|x| -x * x).collect();
        assert!((curvature_error(&axis, &concave, 1) + 1.0).abs() < 1e-12);
        // the sign is that of the bilinear error that judge passes on: lookup less the run
        let (chord, centre) = (0.5 * (values[0] + values[1]), 1.5 * 1.5);
        assert!((curvature_error(&axis, &values, 0) - (chord - centre)).abs() < 1e-12);
        let straight: Vec<f64> = axis.iter().map(|x| 3.0 * x + 1.0).collect();
        assert!(curvature_error(&axis, &straight, 1).abs() < 1e-12);
        assert_eq!(curvature_error(&axis[..2], &values[..2], 0), 0.0);
    }

    #[test]
    fn split_follows_the_larger_part() {
        // all of a 2-share error along the slew axis: split slews only
        assert_eq!(split_choice(2.0, 2.0, 1.0), (true, false));
        assert_eq!(split_choice(-2.0, -2.0, 1.0), (true, false));
        // all along the load axis
        assert_eq!(split_choice(2.0, 0.0, 1.0), (false, true));
        // parts of opposite sign that cancel in part
        assert_eq!(split_choice(1.5, 3.0, 1.0), (true, false));
        // half each of a 3-share error: either split leaves 1.875, so both
        assert_eq!(split_choice(3.0, 1.5, 1.0), (true, true));
    }

    #[test]
    fn secant_finds_the_fixed_point() {
        // measured ln k = 0.5 + 0.4 ln k tried has its fixed point at ln k = 0.5 / 0.6
        let measure = |x: f64| 0.5 + 0.4 * x;
        let first = (0.0, measure(0.0));
        assert!((next_try(&[first]) - measure(0.0).exp()).abs() < 1e-12);
        let second = (first.1, measure(first.1));
        let k = next_try(&[first, second]);
        assert!((k.ln() - 0.5 / 0.6).abs() < 1e-12, "{k}");
        assert!(next_try(&[]).is_nan());
        // a repeated try falls back to the last measurement
        assert!((next_try(&[(1.0, 2.0), (1.0, 2.5)]) - 2.5f64.exp()).abs() < 1e-12);
    }

    #[test]
    fn midpoints_keep_six_digits() {
        assert_eq!(midpoint(320.0, 640.0), 480.0);
        assert_eq!(midpoint(0.72, 1.44), 1.08);
        assert_eq!(midpoint(5.0, 10.0), 7.5);
    }

    fn entry(delay: f64, slew: f64) -> Entry {
        Entry { delay_rise: delay, delay_fall: delay, slew_rise: slew, slew_fall: slew, energy_rise: 0.0, energy_fall: 0.0, pin_rise: 0.0, pin_fall: 0.0 }
    }

    fn state(side: bool) -> Arc {
        Arc { input: "A".into(), output: "Y".into(), side: vec![("B".into(), side)], sense: if side { Sense::PositiveUnate } else { Sense::NegativeUnate } }
    }

    const SLEWS: [f64; 2] = [10.0, 20.0];
    const LOADS: [f64; 2] = [1.0, 2.0];

    /// Grid and centre runs of two states of pin A whose slowest entry lies in different columns.
    /// Each state's centre run sits on its own bilinear value, so only the default arc can miss.
    fn swapping(peak: f64) -> Vec<(Vec<Vec<Entry>>, Vec<Vec<Entry>>)> {
        let first = [[100.0 + peak, 99.0], [98.0, 97.0]];
        let second = [[99.0, 100.0 + peak], [97.5, 96.0]];
        [(first, 0.0), (second, 3.0)]
            .into_iter()
            .map(|(delays, offset)| {
                let slew = |delay: f64| 0.5 * delay + offset;
                let grid = delays.iter().map(|row| row.iter().map(|&d| entry(d, slew(d))).collect()).collect();
                let centre = delays.iter().flatten().sum::<f64>() / 4.0;
                (grid, vec![vec![entry(centre, slew(centre))]])
            })
            .collect()
    }

    /// every quantity of the default arc of the two states, judged with the states in the given order
    fn judge_default(runs: &[(Vec<Vec<Entry>>, Vec<Vec<Entry>>)], arcs: &[Arc]) -> Vec<Vec<Centre>> {
        let grid: Vec<_> = arcs.iter().zip(runs).map(|(arc, (grid, _))| (arc, grid)).collect();
        let centres: Vec<_> = arcs.iter().zip(runs).map(|(arc, (_, centres))| (arc, centres)).collect();
        let (on_grid, at_centres) = default_at_centres("A", Sense::NonUnate, &SLEWS, &LOADS, &grid, &centres).unwrap();
        QUANTITIES.iter().map(|q| judge(&SLEWS, &LOADS, &quantity(&on_grid, q).unwrap().values, &quantity(&at_centres, q).unwrap().values, Bound::SHARE).unwrap()).collect()
    }

    #[test]
    fn default_transitions_never_split() {
        assert!(chooses_split(false, "cell_rise") && chooses_split(false, "fall_transition"));
        assert!(chooses_split(true, "cell_rise") && chooses_split(true, "cell_fall"));
        assert!(!chooses_split(true, "rise_transition") && !chooses_split(true, "fall_transition"));
        // a default arc's energy is the largest over its states, like its delays, and may split
        assert!(chooses_split(true, "rise_power") && chooses_split(true, "fall_power"));
        assert!(quantity(&characterise::state_arc(&state(true), &[vec![entry(1.0, 1.0)]], &[1.0], &[1.0]), "internal_power").is_err());
    }

    #[test]
    fn default_arc_misses_where_each_state_is_inside() {
        let runs = swapping(8.0);
        let arcs = [state(false), state(true)];
        for ((grid, centres), arc) in runs.iter().zip(&arcs) {
            let on_grid = characterise::state_arc(arc, grid, &SLEWS, &LOADS);
            let at_centres = characterise::state_arc(arc, centres, &[15.0], &[1.5]);
            for q in QUANTITIES {
                let judged = judge(&SLEWS, &LOADS, &quantity(&on_grid, q).unwrap().values, &quantity(&at_centres, q).unwrap().values, Bound::SHARE).unwrap();
                assert!(judged[0].ratio < 1e-12 && !judged[0].misses, "{arc:?} {q}");
            }
        }

        // default grid 108, 108, 98, 97 looks up 102.75 against the first state's 100.5
        let forward = judge_default(&runs, &arcs);
        let cell_rise = &forward[0][0];
        assert!(cell_rise.misses);
        assert!((cell_rise.interpolated - 102.75).abs() < 1e-9);
        assert!((cell_rise.measured - 100.5).abs() < 1e-9);
        assert!((cell_rise.ratio - 2.25 / 2.01).abs() < 1e-9);
        // no curvature on a two-point axis, so the load split takes it all
        assert_eq!(cell_rise.pieces, (1, 2));
        // the transition is its own envelope, at the grid and at the centre
        assert!((forward[2][0].measured - 53.0625).abs() < 1e-9);
        assert!((forward[2][0].interpolated - (54.0 + 57.0 + 51.75 + 51.0) / 4.0).abs() < 1e-9);

        let reversed = judge_default(&[runs[1].clone(), runs[0].clone()], &[arcs[1].clone(), arcs[0].clone()]);
        assert_eq!(forward, reversed);
    }

    #[test]
    fn default_arc_share_edge() {
        // bilinear 98.75 + peak / 2 against 98.5 + peak / 4, so the share is met at peak 7.02
        let arcs = [state(false), state(true)];
        for (peak, misses) in [(7.1, true), (6.95, false)] {
            for order in [[0, 1], [1, 0]] {
                let runs = swapping(peak);
                let runs: Vec<_> = order.iter().map(|&o| runs[o].clone()).collect();
                let arcs: Vec<_> = order.iter().map(|&o| arcs[o].clone()).collect();
                let cell_rise = &judge_default(&runs, &arcs)[0][0];
                assert_eq!(cell_rise.misses, misses, "peak {peak}");
                assert_eq!(cell_rise.ratio > 1.0, misses, "peak {peak}: {}", cell_rise.ratio);
            }
        }
    }

    #[test]
    fn garbled_runs_are_refused() {
        let runs = swapping(8.0);
        let arcs = [state(false), state(true)];
        let grid: Vec<_> = arcs.iter().zip(&runs).map(|(arc, (grid, _))| (arc, grid)).collect();
        let centres: Vec<_> = arcs.iter().zip(&runs).map(|(arc, (_, centres))| (arc, centres)).collect();
        assert!(default_at_centres("A", Sense::NonUnate, &SLEWS, &LOADS, &[], &[]).is_err());
        assert!(default_at_centres("A", Sense::NonUnate, &SLEWS, &LOADS, &grid, &centres[..1]).is_err());
        assert!(default_at_centres("A", Sense::NonUnate, &SLEWS, &LOADS, &grid[..1], &centres[..1]).is_ok());
        assert!(default_at_centres("A", Sense::NonUnate, &SLEWS, &[1.0], &grid, &centres).is_err());
        let short = vec![runs[0].0[0].clone()];
        assert!(default_at_centres("A", Sense::NonUnate, &SLEWS, &LOADS, &[(&arcs[0], &short)], &centres[..1]).is_err());

        let table = vec![vec![100.0, 99.0], vec![98.0, 97.0]];
        let share = Bound::SHARE;
        assert!(judge(&SLEWS, &LOADS, &table, &[vec![98.5, 1.0]], share).is_err());
        assert!(judge(&SLEWS, &LOADS, &table, &[], share).is_err());
        assert!(judge(&SLEWS, &LOADS, &[vec![100.0, f64::NAN], vec![98.0, 97.0]], &[vec![98.5]], share).is_err());
        assert!(judge(&SLEWS, &LOADS, &table, &[vec![f64::NAN]], share).unwrap()[0].misses);
        assert!(!judge(&SLEWS, &LOADS, &table, &[vec![98.5]], share).unwrap()[0].misses);
    }

    #[test]
    fn share_changes_over_at_forty_picoseconds() {
        let share = Bound::SHARE;
        assert!((share.allowed(40.0) - 0.80).abs() < 1e-12);
        assert!((share.allowed(100.0) - 2.0).abs() < 1e-12);
        assert!((share.allowed(-10.0) - 0.80).abs() < 1e-12);
    }

    #[test]
    fn energy_cuts_the_slew_interval_into_enough_pieces() {
        // all along the slew: up to 4 times the target needs two pieces, past it three
        assert_eq!(pieces_choice(3.99 * 0.8, 1.0, 0.0, 1.0), 2);
        assert_eq!(pieces_choice(-4.01 * 0.8, -1.0, 0.0, 1.0), 3);
        assert_eq!(pieces_choice(0.79, 1.0, 0.0, 1.0), 1);
        // far past: at most four a round
        assert_eq!(pieces_choice(100.0, 1.0, 0.0, 1.0), MOST_PIECES);
        // half the error along the load, which stays: 0.5 left for a slew part of 0.6
        assert_eq!(pieces_choice(1.2, 1.0, 1.0, 1.0 / 0.8 * 0.5 + 0.6 / 0.8), 2);
        // the load part alone passes the target: the slew part of 0.5 against the target alone
        assert_eq!(pieces_choice(2.0, 1.0, 3.0, 1.0), 1);
        assert_eq!(pieces_choice(4.0, 1.0, 1.0, 1.0), 2);
        // no curvature on either axis: shared evenly, 0.6 of slew against 0.4 left
        assert_eq!(pieces_choice(1.2, 0.0, 0.0, 1.25), 2);
        assert_eq!(pieces_choice(f64::NAN, 1.0, 0.0, 1.0), 1);
    }

    #[test]
    fn cuts_fall_evenly_with_six_digits() {
        assert_eq!(cuts(160.0, 320.0, 4), vec![200.0, 240.0, 280.0]);
        assert_eq!(cuts(160.0, 320.0, 3), vec![213.333, 266.667]);
        assert!(cuts(1.0, 2.0, 1).is_empty());
        let mut axis = vec![5.0, 10.0, 20.0, 40.0];
        let pieces: BTreeMap<usize, usize> = [(0, 2), (2, 4)].into_iter().collect();
        assert_eq!(cut_axis(&mut axis, &pieces), vec![25.0, 30.0, 35.0, 7.5]);
        assert_eq!(axis, vec![5.0, 7.5, 10.0, 20.0, 25.0, 30.0, 35.0, 40.0]);
    }

    #[test]
    fn energy_bound_is_five_percent_or_the_floor() {
        let bound = Bound::energy(0.0001).unwrap();
        // 5 % of 0.02 fJ is 0.001 fJ: just inside and just past, high and low
        assert!(!bound.misses(0.02, 0.02099) && !bound.misses(0.02, 0.01901));
        assert!(bound.misses(0.02, 0.02101) && bound.misses(0.02, 0.01899));
        // a negative energy takes its magnitude
        assert!(!bound.misses(-0.02, -0.02099) && bound.misses(-0.02, -0.02101));
        // near zero the floor governs
        assert!(!bound.misses(0.0005, 0.00059) && bound.misses(0.0005, 0.00061));
        assert!(!bound.misses(-0.0005, -0.00041) && bound.misses(-0.0005, -0.00039));
        assert!(bound.misses(f64::NAN, 0.0) && bound.misses(0.0, f64::INFINITY));
        for floor in [0.0, -1e-4, f64::NAN] {
            assert!(Bound::energy(floor).is_err());
        }
    }

    #[test]
    fn energy_is_judged_on_the_power_tables_of_its_flavour() {
        let floors: BTreeMap<Flavour, f64> = [(Flavour::R, 0.0001), (Flavour::L, 0.0003)].into_iter().collect();
        let judging = Judging::Energy(floors);
        assert_eq!(judging.tables(), &["rise_power", "fall_power"]);
        assert_eq!(judging.bound(Flavour::L).unwrap(), Bound { relative: 0.05, absolute: 0.0003 });
        assert!(judging.bound(Flavour::SL).is_err());
        assert_eq!(Judging::Timing.tables().len(), 4);
        assert_eq!(Judging::Timing.bound(Flavour::SL).unwrap(), Bound::SHARE);

        // a falling energy that bends upward in slew: 0.01 + (s / 100)^2 fJ, flat in load
        let slews = [80.0, 160.0, 320.0];
        let loads = [1.0, 2.0];
        let energy = |s: f64| 0.01 + (s / 100.0) * (s / 100.0);
        let table: Vec<Vec<f64>> = slews.iter().map(|&s| vec![energy(s), energy(s)]).collect();
        let centres: Vec<Vec<f64>> = [120.0, 240.0].iter().map(|&s| vec![energy(s)]).collect();
        let judged = judge(&slews, &loads, &table, &centres, judging.bound(Flavour::R).unwrap()).unwrap();
        // at 120 ps: lookup 1.61 against 1.45 fJ, 0.16 fJ high, 2.2 times 5 %; all along the slew axis
        // 0.16 over 0.8 of 0.0725 is 2.76, which two pieces bring down to 0.69
        assert!(judged[0].misses && judged[0].pieces == (2, 1), "{:?}", judged[0]);
        assert!((judged[0].interpolated - 1.61).abs() < 1e-9 && (judged[0].measured - 1.45).abs() < 1e-9);
        assert!((judged[0].ratio - 0.16 / 0.0725).abs() < 1e-9);
        assert!(judged[1].misses && judged[1].pieces.0 > 1 && judged[1].pieces.1 == 1);
        // the same 0.16 error read as picoseconds is within the share's 0.80 ps
        let as_share = judge(&slews, &loads, &table, &centres, Bound::SHARE).unwrap();
        assert!(!as_share[0].misses);
    }
}
