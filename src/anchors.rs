use std::collections::BTreeMap;
use std::ops::Range;
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use toml::Spanned;

use crate::characterise::{self, Entry, Prepared, Setup};
use crate::grid::{self, Grid};
use crate::kit::{Corner, Flavour, Process};
use crate::logic::Sense;
use crate::ngspice::{self, Job};
use crate::shipped;
use crate::tables::InputPin;

pub const DEFAULT_PATH: &str = "models/asap7_anchors.toml";

/// the supported range, which the anchors must not leave
pub const SUPPLY_RANGE: (f64, f64) = (0.35, 0.90);
pub const TEMPERATURE_RANGE: (f64, f64) = (-40.0, 125.0);

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawCorner {
    vdd: Spanned<f64>,
    temp: Spanned<f64>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawSubGrid {
    slews: Spanned<Vec<usize>>,
    loads: Spanned<Vec<usize>>,
    slew_axis_end: bool,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawLeakage {
    temperatures: Spanned<Vec<f64>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RawAnchors {
    process: Spanned<String>,
    flavours: Spanned<Vec<Spanned<String>>>,
    sub_grid: RawSubGrid,
    leakage: RawLeakage,
    corner: Vec<Spanned<RawCorner>>,
}

/// which breakpoints of a cell's shipped axes the anchors run, 1-based
#[derive(Clone, Debug, PartialEq)]
pub struct SubGrid {
    pub slews: Vec<usize>,
    pub loads: Vec<usize>,
    /// the last point of the flavour's reference slew axis, where its extension ends
    pub slew_axis_end: bool,
}

#[derive(Clone, Debug)]
pub struct Anchors {
    pub flavours: Vec<Flavour>,
    pub sub_grid: SubGrid,
    pub corners: Vec<Corner>,
    /// leakage runs every anchor supply at each of these, rising, C
    pub leakage_temperatures: Vec<f64>,
}

/// positions of a cell's sub-grid in its committed reference axes
#[derive(Clone, Debug, PartialEq)]
pub struct Positions {
    pub slews: Vec<usize>,
    pub loads: Vec<usize>,
}

fn line_of(text: &str, span: &Range<usize>) -> usize {
    text[..span.start.min(text.len())].matches('\n').count() + 1
}

fn breakpoints(values: &Spanned<Vec<usize>>, what: &str, origin: &str, text: &str) -> Result<Vec<usize>> {
    let line = line_of(text, &values.span());
    let list = values.get_ref();
    if list.is_empty() {
        bail!("{origin}:{line}: sub_grid.{what} lists no breakpoint");
    }
    if list.contains(&0) {
        bail!("{origin}:{line}: sub_grid.{what} counts breakpoints from 1");
    }
    if list.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("{origin}:{line}: sub_grid.{what} does not rise strictly");
    }
    Ok(list.clone())
}

impl Anchors {
    pub fn parse(text: &str, origin: &str) -> Result<Anchors> {
        let raw: RawAnchors = toml::from_str(text).map_err(|error| {
            let line = error.span().map(|span| line_of(text, &span)).unwrap_or(1);
            anyhow::anyhow!("{origin}:{line}: not an anchors file: {}", error.message())
        })?;

        let process_line = line_of(text, &raw.process.span());
        if Process::parse(raw.process.get_ref()).is_err() {
            bail!("{origin}:{process_line}: process {} is not characterised in this release (TT only)", raw.process.get_ref());
        }

        let mut flavours = Vec::new();
        if raw.flavours.get_ref().is_empty() {
            bail!("{origin}:{}: flavours lists none", line_of(text, &raw.flavours.span()));
        }
        for name in raw.flavours.get_ref() {
            let line = line_of(text, &name.span());
            let flavour = Flavour::from_name(name.get_ref()).map_err(|error| anyhow::anyhow!("{origin}:{line}: {error}"))?;
            if flavours.contains(&flavour) {
                bail!("{origin}:{line}: flavour {} listed twice", flavour.name());
            }
            flavours.push(flavour);
        }

        let sub_grid = SubGrid {
            slews: breakpoints(&raw.sub_grid.slews, "slews", origin, text)?,
            loads: breakpoints(&raw.sub_grid.loads, "loads", origin, text)?,
            slew_axis_end: raw.sub_grid.slew_axis_end,
        };

        let mut corners: Vec<Corner> = Vec::new();
        let mut seen: BTreeMap<String, usize> = BTreeMap::new();
        if raw.corner.is_empty() {
            bail!("{origin}: lists no corner");
        }
        for corner in &raw.corner {
            let line = line_of(text, &corner.span());
            let (vdd, temp) = (*corner.get_ref().vdd.get_ref(), *corner.get_ref().temp.get_ref());
            if !(SUPPLY_RANGE.0..=SUPPLY_RANGE.1).contains(&vdd) {
                bail!("{origin}:{}: supply {vdd} V is outside the supported 0.35 to 0.90 V", line_of(text, &corner.get_ref().vdd.span()));
            }
            if !(TEMPERATURE_RANGE.0..=TEMPERATURE_RANGE.1).contains(&temp) {
                bail!("{origin}:{}: temperature {temp} C is outside the supported -40 to 125 C", line_of(text, &corner.get_ref().temp.span()));
            }
            let corner = Corner::new(Process::TT, vdd, temp).with_context(|| format!("{origin}:{line}"))?;
            if let Some(first) = seen.insert(corner.name(), line) {
                bail!("{origin}:{line}: corner {} is listed already on line {first}", corner.name());
            }
            corners.push(corner);
        }
        if !corners.iter().any(Corner::is_reference) {
            bail!("{origin}: the reference corner (0.70 V, 25 C) is not an anchor, and every table is scaled from it");
        }

        // leakage temperatures
        let line = line_of(text, &raw.leakage.temperatures.span());
        let leakage_temperatures = raw.leakage.temperatures.get_ref().clone();
        if leakage_temperatures.len() < 3 {
            bail!("{origin}:{line}: leakage.temperatures lists {}, the spline in 1/T needs three or more", leakage_temperatures.len());
        }
        if leakage_temperatures.windows(2).any(|pair| !(pair[1] > pair[0])) {
            bail!("{origin}:{line}: leakage.temperatures does not rise strictly");
        }
        if let Some(temp) = leakage_temperatures.iter().find(|t| !(TEMPERATURE_RANGE.0..=TEMPERATURE_RANGE.1).contains(*t)) {
            bail!("{origin}:{line}: leakage temperature {temp} C is outside the supported -40 to 125 C");
        }
        let anchors = Anchors { flavours, sub_grid, corners, leakage_temperatures };
        if let Some(temp) = anchors.temperatures().into_iter().find(|t| !anchors.leakage_temperatures.contains(t)) {
            bail!("{origin}:{line}: leakage.temperatures leaves out the anchor temperature {temp} C");
        }
        Ok(anchors)
    }

    pub fn load(path: &Path) -> Result<Anchors> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the anchors file", path.display()))?;
        Anchors::parse(&text, &path.display().to_string())
    }

    /// supplies and temperatures of the anchors, each once and rising
    pub fn supplies(&self) -> Vec<f64> {
        distinct(self.corners.iter().map(|corner| corner.vdd))
    }

    pub fn temperatures(&self) -> Vec<f64> {
        distinct(self.corners.iter().map(|corner| corner.temp))
    }

    /// every anchor supply at every leakage temperature, supplies outer
    pub fn leakage_corners(&self) -> Result<Vec<Corner>> {
        let mut corners = Vec::new();
        for vdd in self.supplies() {
            for &temp in &self.leakage_temperatures {
                corners.push(Corner::new(Process::TT, vdd, temp)?);
            }
        }
        Ok(corners)
    }
}

fn distinct(values: impl Iterator<Item = f64>) -> Vec<f64> {
    let mut list: Vec<f64> = values.collect();
    list.sort_by(f64::total_cmp);
    list.dedup();
    list
}

fn position(axis: &[f64], value: f64, what: &str) -> Result<usize> {
    axis.iter()
        .position(|point| (point - value).abs() <= 1e-9 * value.abs())
        .with_context(|| format!("{what} {value} is not a breakpoint of the committed grid"))
}

impl SubGrid {
    /// the sub-grid of a cell as positions in its committed reference axes, from its shipped axes
    pub fn positions(&self, grid: &Grid, cell: &str, shipped_slews: &[f64], shipped_loads: &[f64]) -> Result<Positions> {
        let (slews, loads) = grid.reference_axes(cell)?;
        let pick = |axis: &[f64], indices: &[usize], what: &str| -> Result<Vec<f64>> {
            indices
                .iter()
                .map(|&index| {
                    axis.get(index - 1)
                        .copied()
                        .with_context(|| format!("{cell}: the shipped {what} axis has {} breakpoints, not {index}", axis.len()))
                })
                .collect()
        };
        let mut slew_values = pick(shipped_slews, &self.slews, "slew")?;
        if self.slew_axis_end {
            let flavour = Flavour::of_cell(cell)?;
            let end = grid
                .flavour
                .get(flavour.name())
                .and_then(|axis| axis.slews.last().copied())
                .with_context(|| format!("the grid has no slew axis of flavour {}", flavour.name()))?;
            if slew_values.last().is_some_and(|last| *last >= end) {
                bail!("{cell}: the reference axis ends at {end} ps, not beyond the shipped sub-grid");
            }
            slew_values.push(end);
        }
        let load_values = pick(shipped_loads, &self.loads, "load")?;
        let slews = slew_values
            .iter()
            .map(|&value| position(slews, value, &format!("{cell}: slew")))
            .collect::<Result<Vec<_>>>()?;
        let loads = load_values
            .iter()
            .map(|&value| position(loads, value, &format!("{cell}: load")))
            .collect::<Result<Vec<_>>>()?;
        Ok(Positions { slews, loads })
    }

    /// the same from the kit's shipped Liberty
    pub fn cell_positions(&self, grid: &Grid, cell: &str) -> Result<Positions> {
        let (slews, loads) = shipped::shipped_index(cell)?;
        self.positions(grid, cell, &slews, &loads)
    }
}

/// one arc state at one anchor on the sub-grid, rows by slew
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct AnchorState {
    pub input: String,
    pub output: String,
    pub side: Vec<(String, bool)>,
    pub sense: Sense,
    pub entries: Vec<Vec<Entry>>,
}

/// one input state's leakage (pW), or why the second solution did not confirm it
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct AnchorLeakage {
    pub inputs: Vec<(String, bool)>,
    pub value: Option<f64>,
    pub unconfirmed: Option<String>,
}

/// everything one cell gives the fit at one anchor
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct AnchorCell {
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub k: f64,
    /// sub-grid slews in reference terms and at the corner, ps, and loads, fF
    pub reference_slews: Vec<f64>,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub states: Vec<AnchorState>,
    /// pin capacitance at the committed capacitance entry, the largest over side states
    pub pins: Vec<InputPin>,
    pub leakage: Vec<AnchorLeakage>,
}

/// every run of one cell at one anchor: both leakage solutions of every state, then the arc states
pub fn cell_jobs(setup: &Setup, prepared: &Prepared, positions: &Positions) -> Result<Vec<Job>> {
    let mut jobs: Vec<Job> = characterise::leakage_pairs(setup, prepared)?
        .into_iter()
        .flat_map(|(first, second)| [first, second])
        .collect();
    jobs.extend(characterise::entry_jobs(setup, prepared, &positions.slews, &positions.loads)?.into_iter().map(|(job, _)| job));
    Ok(jobs)
}

/// reads one cell at one anchor; every run is read through the cache
pub fn read_cell(setup: &Setup, prepared: &Prepared, positions: &Positions) -> Result<AnchorCell> {
    let name = &prepared.cell.name;
    let readings = characterise::leakage_readings(setup, prepared)?;
    let first: Vec<&ngspice::Values> = readings.iter().map(|reading| &reading.values).collect();
    let levels = characterise::state_levels(setup, prepared, &first)?;
    let entries = characterise::arc_entries(setup, prepared, &levels, &positions.slews, &positions.loads)?;

    // pin capacitance where the direct library reads it
    let (cap_slew, cap_load) = characterise::capacitance_entry(&prepared.reference_slews);
    let row = positions.slews.iter().position(|&i| i == cap_slew);
    let column = positions.loads.iter().position(|&j| j == cap_load);
    let (Some(row), Some(column)) = (row, column) else {
        bail!("{name}: the sub-grid does not hold the capacitance entry at {} ps and {} fF", prepared.reference_slews[cap_slew], prepared.loads[cap_load]);
    };
    let pins = characterise::input_pins(prepared, &entries, row, column)?;

    let leakage = leakage_of(prepared, &readings);
    let states = prepared
        .arcs
        .iter()
        .zip(entries)
        .map(|(arc, entries)| AnchorState { input: arc.input.clone(), output: arc.output.clone(), side: arc.side.clone(), sense: arc.sense, entries })
        .collect();
    Ok(AnchorCell {
        cell: name.clone(),
        corner: setup.corner.name(),
        vdd: setup.corner.vdd,
        temp: setup.corner.temp,
        k: setup.k,
        reference_slews: positions.slews.iter().map(|&i| prepared.reference_slews[i]).collect(),
        slews: positions.slews.iter().map(|&i| prepared.slews[i]).collect(),
        loads: positions.loads.iter().map(|&j| prepared.loads[j]).collect(),
        states,
        pins,
        leakage,
    })
}

fn leakage_of(prepared: &Prepared, readings: &[characterise::LeakageReading]) -> Vec<AnchorLeakage> {
    readings
        .iter()
        .enumerate()
        .map(|(vector, reading)| AnchorLeakage {
            inputs: characterise::state_of(&prepared.function, vector),
            value: reading.witnessed.as_ref().ok().map(|watts| watts * 1e12),
            unconfirmed: reading.witnessed.as_ref().err().cloned(),
        })
        .collect()
}

/// every input state of one cell at one leakage corner
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct LeakageAnchor {
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub leakage: Vec<AnchorLeakage>,
}

impl LeakageAnchor {
    /// the leakage that an anchor's own runs read
    pub fn of(cell: &AnchorCell) -> LeakageAnchor {
        LeakageAnchor { cell: cell.cell.clone(), corner: cell.corner.clone(), vdd: cell.vdd, temp: cell.temp, leakage: cell.leakage.clone() }
    }
}

/// Every listed cell at every leakage corner, in the order of `leakage_corners`. At an anchor the
/// anchor's own reading is taken; the other corners run both leakage solutions of every input
/// state in one pool, where a failed first solution stops the fit and a second that fails or
/// disagrees leaves its state without a value.
pub fn leakage_readings(anchors: &Anchors, read: &[AnchorCell], cells: &[String], runs: &Path, jobs: usize) -> Result<Vec<LeakageAnchor>> {
    let grid = Grid::load(Path::new(grid::DEFAULT_PATH))?;
    let mut work = Vec::new();
    let mut all = Vec::new();
    let mut slots = Vec::new();
    for corner in anchors.leakage_corners()? {
        for name in cells {
            if let Some(cell) = read.iter().find(|r| &r.cell == name && r.corner == corner.name()) {
                slots.push(Some(LeakageAnchor::of(cell)));
                continue;
            }
            let (setup, prepared) = cell_setup(&grid, &corner, name, runs, jobs)?;
            all.extend(characterise::leakage_pairs(&setup, &prepared)?.into_iter().flat_map(|(first, second)| [first, second]));
            work.push((setup, prepared));
            slots.push(None);
        }
    }
    let started = std::time::Instant::now();
    let results = ngspice::run_all(&all, runs, jobs);
    let failed = results.iter().filter(|result| result.is_err()).count();
    eprintln!("leakage corners: {} runs of {} cells at the {} corners that are not anchors in {:.0} s, {failed} failed", all.len(), cells.len(), work.len() / cells.len().max(1), started.elapsed().as_secs_f64());

    let mut fresh = Vec::new();
    for (setup, prepared) in &work {
        let readings = characterise::leakage_readings(setup, prepared).with_context(|| format!("{} at {}", prepared.cell.name, setup.corner.name()))?;
        fresh.push(LeakageAnchor {
            cell: prepared.cell.name.clone(),
            corner: setup.corner.name(),
            vdd: setup.corner.vdd,
            temp: setup.corner.temp,
            leakage: leakage_of(prepared, &readings),
        });
    }
    let mut fresh = fresh.into_iter();
    slots.into_iter().map(|slot| slot.or_else(|| fresh.next()).context("a leakage corner without its reading")).collect()
}

fn cell_setup(grid: &Grid, corner: &Corner, name: &str, runs: &Path, jobs: usize) -> Result<(Setup, Prepared)> {
    let flavour = Flavour::of_cell(name)?;
    let k = grid.k_at(flavour, corner)?;
    let setup = Setup::with_grid(corner.clone(), flavour, runs, jobs, grid.clone(), k)?;
    let prepared = characterise::prepare(&setup, name)?;
    Ok((setup, prepared))
}

/// the setup, prepared cell and sub-grid of every listed cell at every anchor, corners outer
pub fn plan(anchors: &Anchors, cells: &[String], runs: &Path, jobs: usize) -> Result<Vec<(Setup, Prepared, Positions)>> {
    let grid = Grid::load(Path::new(grid::DEFAULT_PATH))?;
    let mut work = Vec::new();
    for corner in &anchors.corners {
        for name in cells {
            let flavour = Flavour::of_cell(name)?;
            if !anchors.flavours.contains(&flavour) {
                bail!("{name}: flavour {} has no anchors in the anchors file", flavour.name());
            }
            let (setup, prepared) = cell_setup(&grid, corner, name, runs, jobs)?;
            let positions = anchors.sub_grid.cell_positions(&grid, name)?;
            work.push((setup, prepared, positions));
        }
    }
    Ok(work)
}

/// Runs every anchor of the listed cells in one pool, then reads each cell back from the cache.
/// A failed run stops the fit after the pool has finished, naming up to five decks.
pub fn run(anchors: &Anchors, cells: &[String], runs: &Path, jobs: usize) -> Result<Vec<AnchorCell>> {
    let work = plan(anchors, cells, runs, jobs)?;
    let mut all = Vec::new();
    for (setup, prepared, positions) in &work {
        all.extend(cell_jobs(setup, prepared, positions)?);
    }
    let started = std::time::Instant::now();
    let results = ngspice::run_all(&all, runs, jobs);
    let failed: Vec<String> = results
        .iter()
        .zip(&all)
        .filter_map(|(result, job)| result.as_ref().err().map(|error| format!("{}: {error:#}", job.name)))
        .collect();
    eprintln!("anchors: {} runs of {} cells at {} corners in {:.0} s, {} failed", all.len(), cells.len(), anchors.corners.len(), started.elapsed().as_secs_f64(), failed.len());

    // a second solution that fails leaves its state without a value, every other failure stops
    let mut cells_read = Vec::new();
    for (setup, prepared, positions) in &work {
        cells_read.push(read_cell(setup, prepared, positions).with_context(|| format!("{} at {}", prepared.cell.name, setup.corner.name()))?);
    }
    Ok(cells_read)
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEAD: &str = "process = \"TT\"\nflavours = [\"R\", \"L\"]\n\n[sub_grid]\nslews = [1, 3, 5, 6, 7]\nloads = [1, 3, 5, 6, 7]\nslew_axis_end = true\n\n[leakage]\ntemperatures = [-40, 0, 25, 125]\n";

    fn with_corners(corners: &[(&str, &str)]) -> String {
        let mut text = HEAD.to_string();
        for (vdd, temp) in corners {
            text.push_str(&format!("\n[[corner]]\nvdd = {vdd}\ntemp = {temp}\n"));
        }
        text
    }

    fn error(text: &str) -> String {
        format!("{:#}", Anchors::parse(text, "anchors.toml").unwrap_err())
    }

    #[test]
    fn the_committed_anchors() {
        let anchors = Anchors::load(Path::new(DEFAULT_PATH)).unwrap();
        assert_eq!(anchors.corners.len(), 45);
        assert_eq!(anchors.supplies(), vec![0.35, 0.40, 0.45, 0.50, 0.55, 0.625, 0.70, 0.80, 0.90]);
        assert_eq!(anchors.temperatures(), vec![-40.0, -10.0, 25.0, 75.0, 125.0]);
        assert_eq!(anchors.leakage_temperatures, vec![-40.0, -25.0, -10.0, 25.0, 75.0, 125.0]);
        assert_eq!(anchors.leakage_corners().unwrap().len(), 54);
        assert_eq!(anchors.flavours, vec![Flavour::R, Flavour::L, Flavour::SL]);
        assert_eq!(anchors.sub_grid, SubGrid { slews: vec![1, 3, 5, 6, 7], loads: vec![1, 3, 5, 6, 7], slew_axis_end: true });
    }

    #[test]
    fn corners_at_the_ends_of_the_range_are_taken() {
        let anchors = Anchors::parse(&with_corners(&[("0.7", "25"), ("0.35", "-40"), ("0.90", "125")]), "a").unwrap();
        assert_eq!(anchors.corners.len(), 3);
    }

    #[test]
    fn a_corner_just_outside_the_range_names_its_line() {
        let text = with_corners(&[("0.7", "25"), ("0.349", "25")]);
        assert!(error(&text).starts_with("anchors.toml:17: supply 0.349 V"), "{}", error(&text));
        assert!(error(&with_corners(&[("0.7", "25"), ("0.901", "25")])).contains("supply 0.901 V"));
        assert!(error(&with_corners(&[("0.7", "25"), ("0.5", "-40.1")])).starts_with("anchors.toml:18: temperature -40.1 C"));
        assert!(error(&with_corners(&[("0.7", "25"), ("0.5", "125.1")])).contains("temperature 125.1 C"));
    }

    #[test]
    fn a_duplicate_corner_names_both_lines() {
        let text = with_corners(&[("0.7", "25"), ("0.5", "0"), ("0.50", "0.0")]);
        assert_eq!(error(&text), "anchors.toml:20: corner tt_0p50v_0c is listed already on line 16");
    }

    #[test]
    fn a_missing_key_names_its_line() {
        let text = with_corners(&[("0.7", "25")]).replace("temp = 25\n", "");
        assert!(error(&text).starts_with("anchors.toml:12:"), "{}", error(&text));
        assert!(error(&text).contains("temp"), "{}", error(&text));
        let text = with_corners(&[("0.7", "25")]).replace("loads = [1, 3, 5, 6, 7]\n", "");
        assert!(error(&text).contains("loads"), "{}", error(&text));
    }

    #[test]
    fn an_unknown_flavour_names_its_line() {
        let text = with_corners(&[("0.7", "25")]).replace("[\"R\", \"L\"]", "[\"R\",\n  \"nokit\"]");
        assert_eq!(error(&text), "anchors.toml:3: unknown flavour nokit (R, L or SL)");
    }

    #[test]
    fn garbled_truncated_and_missing_files_fail() {
        let whole = std::fs::read_to_string(DEFAULT_PATH).unwrap();
        assert!(Anchors::parse(&whole[..whole.len() / 2], "a").is_err(), "half the corners leave one without its temperature");
        assert!(Anchors::parse(&whole[..40], "a").is_err());
        assert!(Anchors::parse("process = \"TT\"\nflavours = [\"R\"\n", "a").is_err());
        assert!(Anchors::parse(&whole.replace("vdd = 0.7\n", "vdd = \"0.7\"\n"), "a").is_err());
        assert!(Anchors::load(Path::new("tests/cases/nokit_anchors.toml")).is_err());
    }

    #[test]
    fn leakage_temperatures_rise_hold_the_anchors_and_stay_in_range() {
        let base = with_corners(&[("0.7", "25"), ("0.5", "-40")]);
        let anchors = Anchors::parse(&base, "a").unwrap();
        assert_eq!(anchors.leakage_corners().unwrap().len(), 2 * 4);
        assert!(error(&base.replace("[-40, 0, 25, 125]", "[-40, 25]")).contains("three or more"));
        assert!(error(&base.replace("[-40, 0, 25, 125]", "[-40, 25, 0, 125]")).contains("rise"));
        assert!(error(&base.replace("[-40, 0, 25, 125]", "[-40, 0, 25, 125.1]")).contains("125.1 C is outside"));
        assert!(error(&base.replace("[-40, 0, 25, 125]", "[-39, 0, 25, 125]")).contains("leaves out the anchor temperature -40 C"));
        assert!(error(&base.replace("\n[leakage]\ntemperatures = [-40, 0, 25, 125]\n", "")).contains("leakage"));
    }

    #[test]
    fn the_reference_must_be_an_anchor() {
        assert!(error(&with_corners(&[("0.5", "25")])).contains("reference corner"));
    }

    #[test]
    fn sub_grid_breakpoints_count_from_one_and_rise() {
        assert!(error(&with_corners(&[("0.7", "25")]).replace("slews = [1, 3, 5, 6, 7]", "slews = [0, 3]")).contains("from 1"));
        assert!(error(&with_corners(&[("0.7", "25")]).replace("slews = [1, 3, 5, 6, 7]", "slews = [3, 1]")).contains("rise"));
    }

    #[test]
    fn sub_grid_positions_on_the_committed_grid() {
        let grid = Grid::load(Path::new(grid::DEFAULT_PATH)).unwrap();
        let sub = SubGrid { slews: vec![1, 3, 5, 6, 7], loads: vec![1, 3, 5, 6, 7], slew_axis_end: true };
        let shipped_slews = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0];
        let shipped_loads = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04];
        let positions = sub.positions(&grid, "A2O1A1Ixp33_ASAP7_75t_R", &shipped_slews, &shipped_loads).unwrap();
        let (slews, loads) = grid.reference_axes("A2O1A1Ixp33_ASAP7_75t_R").unwrap();
        let picked: Vec<f64> = positions.slews.iter().map(|&i| slews[i]).collect();
        assert_eq!(picked, vec![5.0, 20.0, 80.0, 160.0, 320.0, 1280.0]);
        let picked: Vec<f64> = positions.loads.iter().map(|&j| loads[j]).collect();
        assert_eq!(picked, vec![0.36, 1.44, 5.76, 11.52, 23.04]);
        // a breakpoint past the shipped axis, or off the committed grid, is refused
        let long = SubGrid { slews: vec![1, 8], ..sub.clone() };
        assert!(long.positions(&grid, "A2O1A1Ixp33_ASAP7_75t_R", &shipped_slews, &shipped_loads).is_err());
        assert!(sub.positions(&grid, "A2O1A1Ixp33_ASAP7_75t_R", &shipped_slews, &[0.36, 0.72, 1.44, 2.88, 5.75, 11.52, 23.04]).is_err());
    }
}
