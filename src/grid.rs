use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::interp;
use crate::kit::{Corner, Flavour};

pub const DEFAULT_PATH: &str = "models/asap7_grid.toml";
pub const CENTRES_PATH: &str = "models/asap7_centres.toml";

/// anchor supplies and temperatures at which k is measured
pub const ANCHOR_SUPPLIES: [f64; 8] = [0.35, 0.40, 0.45, 0.50, 0.55, 0.625, 0.70, 0.90];
pub const ANCHOR_TEMPERATURES: [f64; 3] = [-40.0, 25.0, 125.0];

pub const INTERPOLATION: &str = "ln k by a natural cubic spline in supply at each anchor temperature, \
continued along its end slopes beyond 0.35 V and 0.90 V, then by the parabola through the three anchor temperatures";

/// one stage of the grid choice, as it was run
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Run {
    pub stage: String,
    pub command: String,
    pub commit: String,
    pub date: String,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Interpolation {
    pub definition: String,
    pub supplies: Vec<f64>,
    pub temperatures: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FlavourGrid {
    /// reference slew axis, ps: the shipped one with its extension
    pub slews: Vec<f64>,
    /// slowest output slew within max_capacitance at the reference corner, ps
    pub slowest_ps: f64,
    pub slowest: String,
    /// k at the anchors, a row per temperature, a column per supply
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub k: Vec<Vec<f64>>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellGrid {
    /// slew breakpoints in reference terms, ps
    pub slews: Vec<f64>,
    /// load breakpoints, fF, the same at every corner
    pub loads: Vec<f64>,
    /// breakpoints of the internal-energy tables where energy inserted more: every timing
    /// breakpoint and the inserted ones; absent, the timing axes
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub power_slews: Vec<f64>,
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub power_loads: Vec<f64>,
}

impl CellGrid {
    pub fn new(slews: Vec<f64>, loads: Vec<f64>) -> CellGrid {
        CellGrid { slews, loads, power_slews: Vec::new(), power_loads: Vec::new() }
    }

    /// slew and load breakpoints of the internal-energy tables, reference terms
    pub fn power(&self) -> (&[f64], &[f64]) {
        (
            if self.power_slews.is_empty() { &self.slews } else { &self.power_slews },
            if self.power_loads.is_empty() { &self.loads } else { &self.power_loads },
        )
    }

    /// power axes that hold every timing breakpoint, between the same ends
    fn check_power(&self, name: &str) -> Result<()> {
        let (slews, loads) = self.power();
        for (power, timing, what) in [(slews, &self.slews, "slew"), (loads, &self.loads, "load")] {
            check_axis(power, &format!("power {what} axis of {name}"))?;
            if power.first() != timing.first() || power.last() != timing.last() {
                bail!("{name}: the power {what} axis does not span the timing one");
            }
            if let Some(missing) = timing.iter().find(|t| !power.contains(t)) {
                bail!("{name}: the power {what} axis lacks the timing breakpoint {missing}");
            }
        }
        Ok(())
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Grid {
    pub generator: String,
    pub run: Vec<Run>,
    pub interpolation: Interpolation,
    pub flavour: BTreeMap<String, FlavourGrid>,
    pub cell: BTreeMap<String, CellGrid>,
}

/// at least two breakpoints, each a positive number, rising strictly
pub fn check_axis(axis: &[f64], what: &str) -> Result<()> {
    if axis.len() < 2 {
        bail!("{what} has {} breakpoints, fewer than two", axis.len());
    }
    if axis.iter().any(|value| !value.is_finite() || *value <= 0.0) {
        bail!("{what} holds a breakpoint that is not a positive number");
    }
    if axis.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("{what} does not rise strictly");
    }
    Ok(())
}

impl Grid {
    pub fn parse(text: &str, origin: &str) -> Result<Grid> {
        let grid: Grid = toml::from_str(text).with_context(|| format!("{origin}: not a grid file"))?;
        grid.check().with_context(|| format!("{origin}: grid file"))?;
        Ok(grid)
    }

    pub fn load(path: &Path) -> Result<Grid> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("{}: cannot read the committed index grid", path.display()))?;
        Grid::parse(&text, &path.display().to_string())
    }

    pub fn check(&self) -> Result<()> {
        if self.run.is_empty() {
            bail!("names no run that chose it");
        }
        if self.interpolation.supplies != ANCHOR_SUPPLIES || self.interpolation.temperatures != ANCHOR_TEMPERATURES {
            bail!("anchors are not those of the plan");
        }
        for (name, flavour) in &self.flavour {
            check_axis(&flavour.slews, &format!("slew axis of flavour {name}"))?;
            if flavour.k.is_empty() {
                continue;
            }
            if flavour.k.len() != ANCHOR_TEMPERATURES.len()
                || flavour.k.iter().any(|row| row.len() != ANCHOR_SUPPLIES.len())
            {
                bail!("k of flavour {name} is not {} by {}", ANCHOR_TEMPERATURES.len(), ANCHOR_SUPPLIES.len());
            }
            if flavour.k.iter().flatten().any(|k| !k.is_finite() || *k <= 0.0) {
                bail!("k of flavour {name} holds a value that is not a positive number");
            }
        }
        for (name, cell) in &self.cell {
            check_axis(&cell.slews, &format!("slew axis of {name}"))?;
            check_axis(&cell.loads, &format!("load axis of {name}"))?;
            let flavour = Flavour::of_cell(name)?;
            let Some(reference) = self.flavour.get(flavour.name()) else {
                bail!("{name}: flavour {} has no axis", flavour.name());
            };
            if cell.slews.last() != reference.slews.last() {
                bail!("{name}: the slew axis does not end where its flavour's does");
            }
            cell.check_power(name)?;
        }
        Ok(())
    }

    fn flavour_grid(&self, flavour: Flavour) -> Result<&FlavourGrid> {
        self.flavour.get(flavour.name()).with_context(|| format!("the grid has no flavour {}", flavour.name()))
    }

    /// slew factor of a flavour at a supply and temperature
    pub fn k(&self, flavour: Flavour, vdd: f64, temp: f64) -> Result<f64> {
        let grid = self.flavour_grid(flavour)?;
        if grid.k.is_empty() {
            bail!("the grid carries no slew factor for flavour {} yet", flavour.name());
        }
        let mut at_temperatures = [0.0; 3];
        for (row, value) in grid.k.iter().zip(at_temperatures.iter_mut()) {
            let logs: Vec<f64> = row.iter().map(|k| k.ln()).collect();
            *value = interp::natural_spline(&ANCHOR_SUPPLIES, &logs, vdd)?;
        }
        Ok(interp::quadratic(ANCHOR_TEMPERATURES, at_temperatures, temp)?.exp())
    }

    /// k at a corner: exactly one at the reference
    pub fn k_at(&self, flavour: Flavour, corner: &Corner) -> Result<f64> {
        if corner.is_reference() {
            return Ok(1.0);
        }
        self.k(flavour, corner.vdd, corner.temp)
    }

    /// reference slew and load breakpoints of a cell
    pub fn reference_axes(&self, cell: &str) -> Result<(&[f64], &[f64])> {
        let grid = self.cell.get(cell).with_context(|| format!("{cell}: no committed index grid"))?;
        Ok((&grid.slews, &grid.loads))
    }

    /// slew and load breakpoints of a cell at a corner
    pub fn axes(&self, cell: &str, corner: &Corner) -> Result<(Vec<f64>, Vec<f64>)> {
        let k = self.k_at(Flavour::of_cell(cell)?, corner)?;
        let (slews, loads) = self.reference_axes(cell)?;
        Ok((scale(slews, k), loads.to_vec()))
    }

    /// reference slew and load breakpoints of a cell's internal-energy tables
    pub fn power_reference_axes(&self, cell: &str) -> Result<(&[f64], &[f64])> {
        Ok(self.cell.get(cell).with_context(|| format!("{cell}: no committed index grid"))?.power())
    }

    /// every table size of the flavour's cells, timing and power, for the header's templates
    pub fn sizes(&self, flavour: Flavour) -> BTreeSet<(usize, usize)> {
        self.cell
            .iter()
            .filter(|(name, _)| Flavour::of_cell(name).is_ok_and(|f| f == flavour))
            .flat_map(|(_, cell)| {
                let (slews, loads) = cell.power();
                [(cell.slews.len(), cell.loads.len()), (slews.len(), loads.len())]
            })
            .collect()
    }

    pub fn text(&self) -> Result<String> {
        self.check()?;
        let body = toml::to_string(self)?;
        Ok(format!("# generated by shard grid; choose it again with the commands of its runs, never by hand\n{body}"))
    }
}

/// breakpoints times k, to the six digits that Liberty carries, so the decks run at the written index
pub fn scale(slews: &[f64], k: f64) -> Vec<f64> {
    slews.iter().map(|slew| format!("{:.5e}", slew * k).parse().unwrap_or(f64::NAN)).collect()
}

/// The worst table centre of one arc state over the grid check's corners, where the library's
/// self-check runs ngspice and judges bilinear lookup.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct StateCentre {
    pub cell: String,
    pub input: String,
    pub output: String,
    /// side state as in the deck titles, `none` for a single-input cell
    pub side: String,
    pub table: String,
    pub corner: String,
    /// breakpoints on either side of the centre, reference terms, ps and fF
    pub slews: [f64; 2],
    pub loads: [f64; 2],
    /// bilinear error there over the interpolation share
    pub ratio: f64,
}

/// every arc state's worst centre, written by `shard grid check`
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Centres {
    pub generator: String,
    pub run: Run,
    pub corners: Vec<String>,
    pub state: Vec<StateCentre>,
}

impl Centres {
    pub fn parse(text: &str, origin: &str) -> Result<Centres> {
        let centres: Centres = toml::from_str(text).map_err(|error| anyhow::anyhow!("{origin}: not a centres file: {}", error.message()))?;
        centres.check().with_context(|| format!("{origin}: centres file"))?;
        Ok(centres)
    }

    pub fn load(path: &Path) -> Result<Centres> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the grid check's centres", path.display()))?;
        Centres::parse(&text, &path.display().to_string())
    }

    pub fn check(&self) -> Result<()> {
        if self.generator != "shard grid check" {
            bail!("generator is {}, not shard grid check", self.generator);
        }
        if self.corners.is_empty() || self.state.is_empty() {
            bail!("names no corner or no state");
        }
        let mut keys = BTreeSet::new();
        for state in &self.state {
            let what = format!("{} {} to {} side {}", state.cell, state.input, state.output, state.side);
            if !keys.insert((&state.cell, &state.input, &state.output, &state.side)) {
                bail!("{what} is given twice");
            }
            if !self.corners.contains(&state.corner) {
                bail!("{what}: corner {} is not one of the check's", state.corner);
            }
            check_axis(&state.slews, &format!("{what} slews"))?;
            check_axis(&state.loads, &format!("{what} loads"))?;
            if !(state.ratio.is_finite() && state.ratio >= 0.0) {
                bail!("{what}: error {} is not a number", state.ratio);
            }
        }
        Ok(())
    }

    pub fn text(&self) -> Result<String> {
        self.check()?;
        let body = toml::to_string(self)?;
        Ok(format!("# generated by shard grid check; run the check again with its command, never edit by hand\n{body}"))
    }

    pub fn of(&self, cell: &str, input: &str, output: &str, side: &str) -> Result<&StateCentre> {
        self.state
            .iter()
            .find(|s| s.cell == cell && s.input == input && s.output == output && s.side == side)
            .with_context(|| format!("{cell} {input} to {output} side {side}: no worst centre from the grid check"))
    }
}
