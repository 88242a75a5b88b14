use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, ensure};
use nalgebra::DMatrix;
use serde::{Deserialize, Serialize};

use crate::fit::{self, AnchorCorner, CellSeries, Kind, Miss, Quantity, StateKey, interpolate, interpolate_leakage, magnitude, scaled, unscaled};
use crate::kit::Flavour;
use crate::tables::Table;

pub const GENERATOR: &str = "shard fit";

pub const INTERPOLATION: &str = "each shape by a natural cubic spline in 1/V through the anchor supplies at each anchor \
temperature, then by a natural cubic spline in T through the anchor temperatures; the coefficients of a table entry \
between sub-grid points by natural cubic splines in ln c along each sub-grid slew, then in ln s; the leakage shapes on \
the leakage corners instead, by the same spline in 1/V at each leakage temperature, then by a natural cubic spline in \
1/T through the leakage temperatures, T in kelvin";

/// how many shapes each kind of quantity takes
#[derive(Clone, Copy, Debug, PartialEq, Eq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Ranks {
    pub delay: usize,
    pub slew: usize,
    pub energy: usize,
    pub capacitance: usize,
    pub leakage: usize,
}

impl Ranks {
    pub fn of(&self, kind: Kind) -> usize {
        match kind {
            Kind::Delay => self.delay,
            Kind::Slew => self.slew,
            Kind::Energy => self.energy,
            Kind::Capacitance => self.capacitance,
            Kind::Leakage => self.leakage,
        }
    }

    pub fn label(&self) -> String {
        format!(
            "delay {}, slew {}, energy {}, capacitance {}, leakage {}",
            self.delay, self.slew, self.energy, self.capacitance, self.leakage
        )
    }
}

/// the shapes of every kind: each a scaled value at every anchor, the anchors' own order
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Shapes {
    pub delay: Vec<Vec<f64>>,
    pub slew: Vec<Vec<f64>>,
    pub energy: Vec<Vec<f64>>,
    pub capacitance: Vec<Vec<f64>>,
    pub leakage: Vec<Vec<f64>>,
}

impl Shapes {
    pub fn of(&self, kind: Kind) -> &Vec<Vec<f64>> {
        match kind {
            Kind::Delay => &self.delay,
            Kind::Slew => &self.slew,
            Kind::Energy => &self.energy,
            Kind::Capacitance => &self.capacitance,
            Kind::Leakage => &self.leakage,
        }
    }

    fn of_mut(&mut self, kind: Kind) -> &mut Vec<Vec<f64>> {
        match kind {
            Kind::Delay => &mut self.delay,
            Kind::Slew => &mut self.slew,
            Kind::Energy => &mut self.energy,
            Kind::Capacitance => &mut self.capacitance,
            Kind::Leakage => &mut self.leakage,
        }
    }
}

// scaled values of every entry, by kind

/// the scaled value of one table entry at every anchor
pub fn entry_values(series: &CellSeries, tables: &[fit::TableSeries], quantity: Quantity, i: usize, j: usize, shift: f64) -> Result<Vec<f64>> {
    let table = tables.iter().find(|t| t.quantity == quantity).context("table missing")?;
    let r = series.reference;
    let reference = &table.values[r];
    let scale_magnitude = magnitude(&reference.iter().flatten().copied().collect::<Vec<_>>());
    series
        .corners
        .iter()
        .enumerate()
        .map(|(a, corner)| {
            scaled(quantity.scale(), table.values[a][i][j], reference[i][j], corner.slews[i], series.reference_slews[i], corner.k, shift, scale_magnitude)
                .with_context(|| format!("{} {} at {}, {} ps, {} fF", series.cell, quantity.name(), corner.name, series.reference_slews[i], series.loads[j]))
        })
        .collect()
}

/// every scaled vector of one kind over the cells; leakage states keep NaN where unconfirmed
pub fn vectors(series: &[CellSeries], kind: Kind, shift: f64) -> Result<Vec<Vec<f64>>> {
    let mut list = Vec::new();
    for one in series {
        let r = one.reference;
        match kind {
            Kind::Capacitance => {
                for (_, _, values) in &one.pins {
                    list.push(values.iter().map(|v| (v / values[r]).ln()).collect());
                }
            }
            Kind::Leakage => {
                ensure!(!one.leakage_corners.is_empty(), "{}: no leakage corner", one.cell);
                for (_, values) in &one.leakage_states {
                    let reference = values[one.leakage_reference].context("leakage without its reference")?;
                    list.push(values.iter().map(|v| v.map(|v| (v / reference).ln()).unwrap_or(f64::NAN)).collect());
                }
            }
            _ => {
                for (_, tables) in &one.states {
                    for quantity in Quantity::ALL.into_iter().filter(|q| q.kind() == kind) {
                        for i in 0..one.reference_slews.len() {
                            for j in 0..one.loads.len() {
                                list.push(entry_values(one, tables, quantity, i, j, shift)?);
                            }
                        }
                    }
                }
            }
        }
    }
    Ok(list)
}

/// The leading right singular vectors of the complete vectors, the left-out anchor set to zero
/// and taking no part. Each is signed so that its largest component is positive.
pub fn learn(vectors: &[Vec<f64>], rank: usize, left_out: Option<usize>) -> Result<Vec<Vec<f64>>> {
    let anchors = vectors.first().context("no vector to learn shapes from")?.len();
    let used: Vec<usize> = (0..anchors).filter(|&a| Some(a) != left_out).collect();
    let complete: Vec<&Vec<f64>> = vectors.iter().filter(|v| used.iter().all(|&a| v[a].is_finite())).collect();
    ensure!(rank >= 1 && rank < used.len(), "rank {rank} against {} anchors", used.len());
    ensure!(complete.len() >= rank, "{} complete vectors for {rank} shapes", complete.len());
    // right singular vectors as eigenvectors of the Gram matrix, which is small and square
    let matrix = DMatrix::from_fn(complete.len(), used.len(), |row, column| complete[row][used[column]]);
    let gram = matrix.transpose() * &matrix;
    let eigen = nalgebra::SymmetricEigen::new(gram);
    let mut order: Vec<usize> = (0..eigen.eigenvalues.len()).collect();
    order.sort_by(|&a, &b| eigen.eigenvalues[b].total_cmp(&eigen.eigenvalues[a]));
    let mut shapes = Vec::new();
    for &k in order.iter().take(rank) {
        let row: Vec<f64> = eigen.eigenvectors.column(k).iter().copied().collect();
        let largest = row.iter().copied().fold(0.0f64, |m, v| if v.abs() > m.abs() { v } else { m });
        let sign = if largest < 0.0 { -1.0 } else { 1.0 };
        // a column that every vector holds at zero (the reference corner) stays exactly zero
        let mut full = vec![0.0; anchors];
        for (column, &a) in used.iter().enumerate() {
            if complete.iter().any(|v| v[a] != 0.0) {
                full[a] = sign * row[column];
            }
        }
        shapes.push(full);
    }
    Ok(shapes)
}

/// coefficients of one vector on the shapes, by least squares over its finite anchors but `skip`
pub fn coefficients(shapes: &[Vec<f64>], values: &[f64], skip: Option<usize>) -> Result<Vec<f64>> {
    let used: Vec<usize> = (0..values.len()).filter(|&a| Some(a) != skip && values[a].is_finite()).collect();
    ensure!(used.len() > shapes.len(), "{} anchors for {} shapes", used.len(), shapes.len());
    let terms = DMatrix::from_fn(used.len(), shapes.len(), |row, k| shapes[k][used[row]]);
    let right = DMatrix::from_fn(used.len(), 1, |row, _| values[used[row]]);
    Ok(fit::solve(&terms, &right)?.iter().copied().collect())
}

/// every shape of a kind at one supply and temperature, through that kind's corners
pub fn shapes_at(kind: Kind, anchors: &[(f64, f64)], shapes: &[Vec<f64>], skip: Option<usize>, vdd: f64, temp: f64) -> Result<Vec<f64>> {
    match kind {
        Kind::Leakage => shapes.iter().map(|shape| interpolate_leakage(anchors, shape, skip, vdd, temp)).collect(),
        _ => shapes.iter().map(|shape| interpolate(anchors, shape, skip, vdd, temp)).collect(),
    }
}

/// the corners that a kind is fitted on, and the reference among them
pub fn corners_of(series: &CellSeries, kind: Kind) -> (&[AnchorCorner], usize) {
    match kind {
        Kind::Leakage => (&series.leakage_corners, series.leakage_reference),
        _ => (&series.corners, series.reference),
    }
}

// leave-one-anchor-out

/// Every anchor but the reference left out in turn: the shapes learned without it, every
/// vector fitted without it, and its values predicted through the shapes' interpolation.
pub fn leave_one_out(series: &[CellSeries], ranks: &Ranks, shift: f64, kinds: &[Kind]) -> Result<Vec<Miss>> {
    let first = series.first().context("no cell")?;
    let mut misses = Vec::new();
    for &kind in kinds {
        let (corners, reference) = corners_of(first, kind);
        let anchors: Vec<(f64, f64)> = corners.iter().map(|c| (c.vdd, c.temp)).collect();
        let all = vectors(series, kind, shift)?;
        for left_out in (0..anchors.len()).filter(|&a| a != reference) {
            let shapes = learn(&all, ranks.of(kind), Some(left_out))?;
            let at = shapes_at(kind, &anchors, &shapes, Some(left_out), anchors[left_out].0, anchors[left_out].1)?;
            let predicted: Vec<Option<f64>> = all
                .iter()
                .map(|values| {
                    if !values[left_out].is_finite() {
                        return Ok(None);
                    }
                    let beta = coefficients(&shapes, values, Some(left_out))?;
                    Ok(Some(beta.iter().zip(&at).map(|(b, p)| b * p).sum()))
                })
                .collect::<Result<_>>()?;
            misses.extend(misses_at(series, kind, shift, left_out, &predicted)?);
        }
    }
    Ok(misses)
}

/// the predictions of every vector of a kind, in the order of `vectors`, as misses against the anchor
fn misses_at(series: &[CellSeries], kind: Kind, shift: f64, anchor: usize, predicted: &[Option<f64>]) -> Result<Vec<Miss>> {
    let mut list = Vec::new();
    let mut next = predicted.iter();
    for one in series {
        let (corners, r) = corners_of(one, kind);
        let corner = corners.get(anchor).with_context(|| format!("{}: no {} corner {anchor}", one.cell, kind.name()))?;
        let mut push = |table: String, slew: f64, load: f64, measured: f64, predicted: f64, at_anchor: f64| {
            list.push(Miss::at(&one.cell, table, kind, corner, slew, load, measured, predicted, at_anchor));
        };
        match kind {
            Kind::Capacitance => {
                for (name, rising, values) in &one.pins {
                    let z = next.next().context("fewer predictions than vectors")?.context("a pin without its value")?;
                    let edge = if *rising { "rise" } else { "fall" };
                    push(format!("{name} {edge}_capacitance"), f64::NAN, f64::NAN, values[anchor], values[r] * z.exp(), 0.0);
                }
            }
            Kind::Leakage => {
                for (label, values) in &one.leakage_states {
                    let prediction = next.next().context("fewer predictions than vectors")?;
                    if let (Some(z), Some(measured), Some(reference)) = (prediction, values[anchor], values[r]) {
                        push(format!("leakage_power when {label}"), f64::NAN, f64::NAN, measured, reference * z.exp(), 0.0);
                    }
                }
            }
            _ => {
                for (key, tables) in &one.states {
                    for quantity in Quantity::ALL.into_iter().filter(|q| q.kind() == kind) {
                        let table = tables.iter().find(|t| t.quantity == quantity).context("table missing")?;
                        let reference = &table.values[r];
                        let at_reference = magnitude(&reference.iter().flatten().copied().collect::<Vec<_>>());
                        let at_anchor = magnitude(&table.values[anchor].iter().flatten().copied().collect::<Vec<_>>());
                        for i in 0..one.reference_slews.len() {
                            for j in 0..one.loads.len() {
                                let z = next.next().context("fewer predictions than vectors")?.context("an entry without its value")?;
                                let value = unscaled(quantity.scale(), z, reference[i][j], corner.slews[i], one.reference_slews[i], corner.k, shift, at_reference);
                                push(format!("{} {}", key.label(), quantity.name()), corner.slews[i], one.loads[j], table.values[anchor][i][j], value, at_anchor);
                            }
                        }
                    }
                }
            }
        }
    }
    ensure!(next.next().is_none(), "more predictions than vectors");
    Ok(list)
}

// the model file

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArcModel {
    pub input: String,
    pub output: String,
    /// side state as in the deck titles, `none` for a single-input cell
    pub side: String,
    /// per table: coefficients of every sub-grid entry, slews outer, then loads, then shapes
    pub cell_rise: Vec<f64>,
    pub cell_fall: Vec<f64>,
    pub rise_transition: Vec<f64>,
    pub fall_transition: Vec<f64>,
    pub rise_power: Vec<f64>,
    pub fall_power: Vec<f64>,
    /// E_arc of each energy table, fJ
    pub rise_power_reference: f64,
    pub fall_power_reference: f64,
    /// sub-grid entry that the library's self-check runs
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub check: Option<CheckEntry>,
}

/// The sub-grid entry of an arc state where its worst leave-one-anchor-out error in delay or
/// slew lies, over the interior anchors, with that error over the fit's share.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CheckEntry {
    /// reference slew (ps) and load (fF)
    pub slew: f64,
    pub load: f64,
    pub table: String,
    pub anchor: String,
    pub ratio: f64,
}

impl ArcModel {
    pub fn key(&self) -> StateKey {
        StateKey { input: self.input.clone(), output: self.output.clone(), side: self.side.clone() }
    }

    pub fn coefficients(&self, quantity: Quantity) -> &[f64] {
        match quantity {
            Quantity::CellRise => &self.cell_rise,
            Quantity::CellFall => &self.cell_fall,
            Quantity::RiseTransition => &self.rise_transition,
            Quantity::FallTransition => &self.fall_transition,
            Quantity::RisePower => &self.rise_power,
            Quantity::FallPower => &self.fall_power,
        }
    }

    fn coefficients_mut(&mut self, quantity: Quantity) -> &mut Vec<f64> {
        match quantity {
            Quantity::CellRise => &mut self.cell_rise,
            Quantity::CellFall => &mut self.cell_fall,
            Quantity::RiseTransition => &mut self.rise_transition,
            Quantity::FallTransition => &mut self.fall_transition,
            Quantity::RisePower => &mut self.rise_power,
            Quantity::FallPower => &mut self.fall_power,
        }
    }

    pub fn energy_reference(&self, quantity: Quantity) -> f64 {
        match quantity {
            Quantity::RisePower => self.rise_power_reference,
            Quantity::FallPower => self.fall_power_reference,
            _ => 0.0,
        }
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PinModel {
    pub name: String,
    pub rise_capacitance: Vec<f64>,
    pub fall_capacitance: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LeakageModel {
    /// input state as in the deck titles
    pub when: String,
    pub power: Vec<f64>,
    /// anchors where the second solution did not confirm the state
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub fitted_without: Vec<String>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellModel {
    pub name: String,
    /// sub-grid in reference terms, ps and fF
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub arc: Vec<ArcModel>,
    pub pin: Vec<PinModel>,
    pub leakage: Vec<LeakageModel>,
}

impl CellModel {
    pub fn arc(&self, key: &StateKey) -> Result<&ArcModel> {
        self.arc.iter().find(|arc| arc.key() == *key).with_context(|| format!("{}: {} is not in the model", self.name, key.label()))
    }
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Model {
    pub generator: String,
    pub command: String,
    /// last commit of the sources and inputs that the fit reads, and its date
    pub commit: String,
    pub date: String,
    pub flavour: String,
    pub process: String,
    /// ramp time to the input threshold per ps of slew, added to a delay before its logarithm
    pub delay_shift: f64,
    pub interpolation: String,
    /// the anchor corners, V and C, in the order of every shape but leakage's
    pub anchors: Vec<[f64; 2]>,
    /// the leakage corners, V and C, in the order of the leakage shapes
    pub leakage_anchors: Vec<[f64; 2]>,
    pub ranks: Ranks,
    pub shapes: Shapes,
    pub cell: Vec<CellModel>,
}

fn check_vector(values: &[f64], length: usize, what: &str) -> Result<()> {
    ensure!(values.len() == length, "{what} has {} coefficients, not {length}", values.len());
    ensure!(values.iter().all(|v| v.is_finite()), "{what} holds a coefficient that is not a finite number");
    Ok(())
}

impl Model {
    pub fn check(&self) -> Result<()> {
        ensure!(self.generator == GENERATOR, "generator is {}, not {GENERATOR}", self.generator);
        ensure!(!self.commit.is_empty() && !self.date.is_empty() && !self.command.is_empty(), "names no command, commit or date");
        ensure!(matches!(self.flavour.as_str(), "R" | "L" | "SL"), "unknown flavour {}", self.flavour);
        crate::kit::Process::parse(&self.process)?;
        ensure!(self.delay_shift > 0.0 && self.delay_shift.is_finite(), "delay shift {} is not a positive number", self.delay_shift);
        ensure!(self.interpolation == INTERPOLATION, "interpolation is not the one this release reads");
        let temperatures: BTreeSet<i64> = self.anchors.iter().map(|a| (a[1] * 1000.0).round() as i64).collect();
        ensure!(temperatures.len() >= 3, "the anchors hold {} temperatures, the interpolation needs three or more", temperatures.len());
        let temperatures: BTreeSet<i64> = self.leakage_anchors.iter().map(|a| (a[1] * 1000.0).round() as i64).collect();
        ensure!(temperatures.len() >= 3, "the leakage corners hold {} temperatures, the interpolation needs three or more", temperatures.len());
        let is_reference = |a: &&[f64; 2]| (a[0] - fit::REFERENCE_VDD).abs() < 1e-9 && (a[1] - fit::REFERENCE_TEMP).abs() < 1e-9;
        let reference = self.anchors.iter().position(|a| is_reference(&a)).context("the reference corner is not among the anchors")?;
        let leakage_reference = self.leakage_anchors.iter().position(|a| is_reference(&a)).context("the reference corner is not among the leakage corners")?;
        for kind in Kind::ALL {
            let shapes = self.shapes.of(kind);
            let (count, r) = if kind == Kind::Leakage { (self.leakage_anchors.len(), leakage_reference) } else { (self.anchors.len(), reference) };
            ensure!(shapes.len() == self.ranks.of(kind) && !shapes.is_empty(), "{} has {} shapes, its rank is {}", kind.name(), shapes.len(), self.ranks.of(kind));
            for shape in shapes {
                check_vector(shape, count, &format!("a {} shape", kind.name()))?;
                ensure!(shape[r] == 0.0, "a {} shape is not zero at the reference corner", kind.name());
            }
        }
        ensure!(!self.cell.is_empty(), "holds no cell");
        let mut names = BTreeSet::new();
        for cell in &self.cell {
            ensure!(names.insert(&cell.name), "cell {} is given twice", cell.name);
            ensure!(Flavour::of_cell(&cell.name)?.name() == self.flavour, "cell {} is not of flavour {}", cell.name, self.flavour);
            crate::grid::check_axis(&cell.slews, &format!("{} slews", cell.name))?;
            crate::grid::check_axis(&cell.loads, &format!("{} loads", cell.name))?;
            ensure!(!cell.arc.is_empty(), "{}: no arc state", cell.name);
            let entries = cell.slews.len() * cell.loads.len();
            let mut keys = BTreeSet::new();
            for arc in &cell.arc {
                let what = format!("{} {}", cell.name, arc.key().label());
                ensure!(keys.insert(arc.key()), "{what} is given twice");
                for quantity in Quantity::ALL {
                    check_vector(arc.coefficients(quantity), entries * self.ranks.of(quantity.kind()), &format!("{what} {}", quantity.name()))?;
                }
                for energy in [arc.rise_power_reference, arc.fall_power_reference] {
                    ensure!(energy > 0.0 && energy.is_finite(), "{what}: energy reference {energy} is not a positive number");
                }
                if let Some(check) = &arc.check {
                    ensure!(cell.slews.contains(&check.slew) && cell.loads.contains(&check.load), "{what}: self-check entry {} ps, {} fF is not on the sub-grid", check.slew, check.load);
                    ensure!(check.ratio.is_finite() && check.ratio >= 0.0, "{what}: self-check error {} is not a number", check.ratio);
                }
            }
            for pin in &cell.pin {
                check_vector(&pin.rise_capacitance, self.ranks.capacitance, &format!("{} pin {} rise_capacitance", cell.name, pin.name))?;
                check_vector(&pin.fall_capacitance, self.ranks.capacitance, &format!("{} pin {} fall_capacitance", cell.name, pin.name))?;
            }
            for state in &cell.leakage {
                check_vector(&state.power, self.ranks.leakage, &format!("{} leakage when {}", cell.name, state.when))?;
            }
        }
        Ok(())
    }

    pub fn parse(text: &str, origin: &str) -> Result<Model> {
        let model: Model = toml::from_str(text).map_err(|error| anyhow::anyhow!("{origin}: not a model file: {}", error.message()))?;
        model.check().with_context(|| format!("{origin}: model file"))?;
        Ok(model)
    }

    /// the committed model of a flavour, which must be that flavour's
    pub fn load(path: &Path, flavour: Flavour) -> Result<Model> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the scaling model", path.display()))?;
        let model = Model::parse(&text, &path.display().to_string())?;
        ensure!(model.flavour == flavour.name(), "{}: model of flavour {}, read for flavour {}", path.display(), model.flavour, flavour.name());
        Ok(model)
    }

    pub fn text(&self) -> Result<String> {
        self.check()?;
        let body = toml::to_string(self)?;
        Ok(format!("# generated by shard fit from the anchor runs; fit again with its command, never by hand\n{body}"))
    }

    pub fn cell(&self, name: &str) -> Result<&CellModel> {
        self.cell.iter().find(|cell| cell.name == name).with_context(|| format!("{name}: not in the {} model", self.flavour))
    }

    fn anchor_points(&self, kind: Kind) -> Vec<(f64, f64)> {
        let anchors = if kind == Kind::Leakage { &self.leakage_anchors } else { &self.anchors };
        anchors.iter().map(|a| (a[0], a[1])).collect()
    }

    /// every shape of a kind at one corner
    pub fn shapes_at(&self, kind: Kind, vdd: f64, temp: f64) -> Result<Vec<f64>> {
        shapes_at(kind, &self.anchor_points(kind), self.shapes.of(kind), None, vdd, temp)
    }

    /// One table at a corner from the reference corner's table on the same reference axes:
    /// `reference` holds reference slews and loads, `k` is the flavour's slew factor at the corner.
    pub fn predict_table(&self, cell: &CellModel, arc: &ArcModel, quantity: Quantity, vdd: f64, temp: f64, k: f64, reference: &Table) -> Result<Table> {
        let kind = quantity.kind();
        let rank = self.ranks.of(kind);
        let at = self.shapes_at(kind, vdd, temp)?;
        let beta = arc.coefficients(quantity);
        let slews = crate::grid::scale(&reference.index_1, k);
        let mut values = Vec::new();
        for (i, slew) in reference.index_1.iter().enumerate() {
            let mut row = Vec::new();
            for (j, load) in reference.index_2.iter().enumerate() {
                let z = self.z_at(cell, beta, rank, &at, *slew, *load)?;
                let entry = unscaled(quantity.scale(), z, reference.values[i][j], slews[i], *slew, k, self.delay_shift, arc.energy_reference(quantity));
                ensure!(entry.is_finite(), "{} {} {} at {vdd} V, {temp} C: predicted {entry}", cell.name, arc.key().label(), quantity.name());
                row.push(entry);
            }
            values.push(row);
        }
        Ok(Table { index_1: slews, index_2: reference.index_2.clone(), values })
    }

    /// the scaled value of one entry: each shape's coefficient there, along loads then slews
    fn z_at(&self, cell: &CellModel, beta: &[f64], rank: usize, at: &[f64], reference_slew: f64, load: f64) -> Result<f64> {
        let log_slews: Vec<f64> = cell.slews.iter().map(|s| s.ln()).collect();
        let log_loads: Vec<f64> = cell.loads.iter().map(|c| c.ln()).collect();
        let mut z = 0.0;
        for (shape, value) in at.iter().enumerate() {
            let along_slews = (0..cell.slews.len())
                .map(|row| {
                    let along_loads: Vec<f64> = (0..cell.loads.len()).map(|column| beta[(row * cell.loads.len() + column) * rank + shape]).collect();
                    crate::interp::natural_spline(&log_loads, &along_loads, load.ln())
                })
                .collect::<Result<Vec<f64>>>()?;
            z += crate::interp::natural_spline(&log_slews, &along_slews, reference_slew.ln())? * value;
        }
        Ok(z)
    }

    /// One value at any slew (ps, at the corner) and load of a table. The reference value there
    /// is taken by natural splines in ln c, then ln s, of the reference table on the
    /// quantity's own scale, so lookup between breakpoints adds no bilinear error.
    pub fn predict_point(&self, cell: &CellModel, arc: &ArcModel, quantity: Quantity, vdd: f64, temp: f64, k: f64, reference: &Table, slew: f64, load: f64) -> Result<f64> {
        let kind = quantity.kind();
        let at = self.shapes_at(kind, vdd, temp)?;
        let reference_slew = slew / k;
        let z = self.z_at(cell, arc.coefficients(quantity), self.ranks.of(kind), &at, reference_slew, load)?;
        let shift = self.delay_shift;
        let scale = quantity.scale();
        let log_slews: Vec<f64> = reference.index_1.iter().map(|s| s.ln()).collect();
        let log_loads: Vec<f64> = reference.index_2.iter().map(|c| c.ln()).collect();
        let mut rows = Vec::new();
        for (row, s) in reference.values.iter().zip(&reference.index_1) {
            let forward: Vec<f64> = row
                .iter()
                .map(|&v| match scale {
                    fit::Scale::ShiftedLog => (v + shift * s).ln(),
                    fit::Scale::Log => v.ln(),
                    fit::Scale::Linear => v,
                })
                .collect();
            rows.push(crate::interp::natural_spline(&log_loads, &forward, load.ln())?);
        }
        let y = crate::interp::natural_spline(&log_slews, &rows, reference_slew.ln())?;
        let at_reference = match scale {
            fit::Scale::ShiftedLog => y.exp() - shift * reference_slew,
            fit::Scale::Log => y.exp(),
            fit::Scale::Linear => y,
        };
        let value = unscaled(scale, z, at_reference, slew, reference_slew, k, shift, arc.energy_reference(quantity));
        ensure!(value.is_finite(), "{} {} {} at {vdd} V, {temp} C, {slew} ps, {load} fF: predicted {value}", cell.name, arc.key().label(), quantity.name());
        Ok(value)
    }

    /// a scalar quantity at a corner from its reference value: pin capacitance or leakage
    pub fn predict_scalar(&self, kind: Kind, beta: &[f64], reference: f64, vdd: f64, temp: f64) -> Result<f64> {
        ensure!(matches!(kind, Kind::Capacitance | Kind::Leakage), "{} is not a scalar quantity", kind.name());
        let at = self.shapes_at(kind, vdd, temp)?;
        let z: f64 = at.iter().zip(beta).map(|(p, b)| p * b).sum();
        Ok(reference * z.exp())
    }
}

/// path of a flavour's committed model
pub fn model_path(folder: &Path, flavour: Flavour) -> PathBuf {
    folder.join(format!("asap7_tt_vt_{}.toml", flavour.name()))
}

/// fits every cell on every anchor
pub fn model(flavour: Flavour, series: &[CellSeries], ranks: &Ranks, shift: f64, command: String, commit: String, date: String) -> Result<Model> {
    let first = series.first().context("no cell")?;
    let anchors: Vec<(f64, f64)> = first.corners.iter().map(|c| (c.vdd, c.temp)).collect();
    let leakage_anchors: Vec<(f64, f64)> = first.leakage_corners.iter().map(|c| (c.vdd, c.temp)).collect();
    for one in series {
        let same = one.corners.iter().map(|c| (c.vdd, c.temp)).eq(anchors.iter().copied());
        ensure!(same, "{}: anchors differ from {}'s", one.cell, first.cell);
        let same = one.leakage_corners.iter().map(|c| (c.vdd, c.temp)).eq(leakage_anchors.iter().copied());
        ensure!(same, "{}: leakage corners differ from {}'s", one.cell, first.cell);
    }
    let mut shapes = Shapes { delay: vec![], slew: vec![], energy: vec![], capacitance: vec![], leakage: vec![] };
    for kind in Kind::ALL {
        let learned = learn(&vectors(series, kind, shift)?, ranks.of(kind), None)?;
        *shapes.of_mut(kind) = learned.iter().map(|shape| shape.iter().map(|v| fit::rounded(*v)).collect()).collect();
    }
    // coefficients are fitted on the shapes as written, so the file predicts what was judged
    let fit_on = |kind: Kind, values: &[f64]| -> Result<Vec<f64>> { Ok(coefficients(shapes.of(kind), values, None)?.into_iter().map(fit::rounded).collect()) };

    let mut cells = Vec::new();
    for one in series {
        let mut arcs = Vec::new();
        for (key, tables) in &one.states {
            let mut arc = ArcModel {
                input: key.input.clone(),
                output: key.output.clone(),
                side: key.side.clone(),
                cell_rise: vec![],
                cell_fall: vec![],
                rise_transition: vec![],
                fall_transition: vec![],
                rise_power: vec![],
                fall_power: vec![],
                rise_power_reference: 0.0,
                fall_power_reference: 0.0,
                check: None,
            };
            for quantity in Quantity::ALL {
                let mut list = Vec::new();
                for i in 0..one.reference_slews.len() {
                    for j in 0..one.loads.len() {
                        list.extend(fit_on(quantity.kind(), &entry_values(one, tables, quantity, i, j, shift)?)?);
                    }
                }
                *arc.coefficients_mut(quantity) = list;
                let table = tables.iter().find(|t| t.quantity == quantity).context("table missing")?;
                let energy = fit::rounded(magnitude(&table.values[one.reference].iter().flatten().copied().collect::<Vec<_>>()));
                match quantity {
                    Quantity::RisePower => arc.rise_power_reference = energy,
                    Quantity::FallPower => arc.fall_power_reference = energy,
                    _ => {}
                }
            }
            arcs.push(arc);
        }
        let r = one.reference;
        let mut pins: Vec<PinModel> = Vec::new();
        for (name, rising, values) in &one.pins {
            let beta = fit_on(Kind::Capacitance, &values.iter().map(|v| (v / values[r]).ln()).collect::<Vec<_>>())?;
            match pins.iter_mut().find(|p| &p.name == name) {
                Some(pin) if *rising => pin.rise_capacitance = beta,
                Some(pin) => pin.fall_capacitance = beta,
                None => pins.push(PinModel {
                    name: name.clone(),
                    rise_capacitance: if *rising { beta.clone() } else { vec![] },
                    fall_capacitance: if *rising { vec![] } else { beta },
                }),
            }
        }
        let mut leakage = Vec::new();
        for (when, values) in &one.leakage_states {
            let reference = values[one.leakage_reference].context("leakage without its reference")?;
            let z: Vec<f64> = values.iter().map(|v| v.map(|v| (v / reference).ln()).unwrap_or(f64::NAN)).collect();
            let fitted_without = values.iter().zip(&one.leakage_corners).filter(|(v, _)| v.is_none()).map(|(_, c)| c.name.clone()).collect();
            leakage.push(LeakageModel { when: when.clone(), power: fit_on(Kind::Leakage, &z)?, fitted_without });
        }
        cells.push(CellModel { name: one.cell.clone(), slews: one.reference_slews.clone(), loads: one.loads.clone(), arc: arcs, pin: pins, leakage });
    }
    let model = Model {
        generator: GENERATOR.to_string(),
        command,
        commit,
        date,
        flavour: flavour.name().to_string(),
        process: "TT".to_string(),
        delay_shift: shift,
        interpolation: INTERPOLATION.to_string(),
        anchors: anchors.iter().map(|a| [a.0, a.1]).collect(),
        leakage_anchors: leakage_anchors.iter().map(|a| [a.0, a.1]).collect(),
        ranks: *ranks,
        shapes,
        cell: cells,
    };
    model.check()?;
    Ok(model)
}

/// Each arc state's self-check entry: the sub-grid entry of its largest leave-one-anchor-out
/// error in delay or slew at the interior anchors. `misses` are those of `leave_one_out`.
pub fn set_checks(model: &mut Model, series: &[CellSeries], misses: &[Miss]) -> Result<()> {
    for cell in &mut model.cell {
        let one = series.iter().find(|s| s.cell == cell.name).with_context(|| format!("{}: no anchors", cell.name))?;
        for arc in &mut cell.arc {
            let label = arc.key().label();
            let tables: Vec<String> = Quantity::ALL
                .into_iter()
                .filter(|q| matches!(q.kind(), Kind::Delay | Kind::Slew))
                .map(|q| format!("{label} {}", q.name()))
                .collect();
            let mut worst: Option<&Miss> = None;
            for miss in misses.iter().filter(|m| m.cell == cell.name && fit::interior(m) && tables.contains(&m.table)) {
                if worst.is_none_or(|w| miss.ratio > w.ratio) {
                    worst = Some(miss);
                }
            }
            let worst = worst.with_context(|| format!("{} {label}: no leave-one-anchor-out error in delay or slew", cell.name))?;
            let corner = one.corners.iter().find(|c| c.name == worst.corner).with_context(|| format!("{}: no anchor {}", cell.name, worst.corner))?;
            let i = corner.slews.iter().position(|&s| s == worst.slew).with_context(|| format!("{}: slew {} is not on the sub-grid of {}", cell.name, worst.slew, worst.corner))?;
            let j = one.loads.iter().position(|&c| c == worst.load).with_context(|| format!("{}: load {} is not on the sub-grid", cell.name, worst.load))?;
            arc.check = Some(CheckEntry {
                slew: one.reference_slews[i],
                load: one.loads[j],
                table: worst.table[label.len() + 1..].to_string(),
                anchor: worst.corner.clone(),
                ratio: fit::rounded(worst.ratio),
            });
        }
    }
    model.check()
}

/// every value of a cell's model at every anchor but the reference, against the cell's own runs
pub fn judge(model: &Model, cell: &CellModel, series: &CellSeries) -> Result<Vec<Miss>> {
    let mut misses = Vec::new();
    for kind in Kind::ALL {
        let (corners, r) = corners_of(series, kind);
        for anchor in (0..corners.len()).filter(|&a| a != r) {
            let at: Vec<f64> = model.shapes.of(kind).iter().map(|shape| shape[anchor]).collect();
            let rank = model.ranks.of(kind);
            let dot = |beta: &[f64]| -> f64 { at.iter().zip(beta).map(|(p, b)| p * b).sum() };
            let mut list = Vec::new();
            match kind {
                Kind::Capacitance => {
                    for (name, rising, _) in &series.pins {
                        let pin = cell.pin.iter().find(|p| &p.name == name).with_context(|| format!("{}: no pin {name} in the model", cell.name))?;
                        list.push(Some(dot(if *rising { &pin.rise_capacitance } else { &pin.fall_capacitance })));
                    }
                }
                Kind::Leakage => {
                    for (when, _) in &series.leakage_states {
                        let state = cell.leakage.iter().find(|s| &s.when == when).with_context(|| format!("{}: no leakage state {when} in the model", cell.name))?;
                        list.push(Some(dot(&state.power)));
                    }
                }
                _ => {
                    for (key, _) in &series.states {
                        let arc = cell.arc(key)?;
                        for quantity in Quantity::ALL.into_iter().filter(|q| q.kind() == kind) {
                            let beta = arc.coefficients(quantity);
                            for entry in 0..series.reference_slews.len() * series.loads.len() {
                                list.push(Some(dot(&beta[entry * rank..(entry + 1) * rank])));
                            }
                        }
                    }
                }
            }
            misses.extend(misses_at(std::slice::from_ref(series), kind, model.delay_shift, anchor, &list)?);
        }
    }
    Ok(misses)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::anchors::AnchorCell;
    use crate::fit::synthetic::*;
    use crate::fit::{REFERENCE_TEMP, REFERENCE_VDD};

    const RANKS: Ranks = Ranks { delay: 3, slew: 3, energy: 3, capacitance: 1, leakage: 1 };

    fn with_leakage(mut series: CellSeries) -> CellSeries {
        let leakage = leakage_readings();
        fit::attach_leakage(&mut series, &leakage.iter().collect::<Vec<_>>()).unwrap();
        series
    }

    fn synthetic() -> (Model, CellSeries) {
        let list = readings(&|_, _, _| {});
        let refs: Vec<&AnchorCell> = list.iter().collect();
        let series = with_leakage(fit::series(&refs).unwrap());
        let model = model(Flavour::R, std::slice::from_ref(&series), &RANKS, SHIFT, "shard fit --flavours R".into(), "test".into(), "test".into()).unwrap();
        (model, series)
    }

    fn reference_table(quantity: Quantity, slews: &[f64], loads: &[f64]) -> Table {
        Table {
            index_1: slews.to_vec(),
            index_2: loads.to_vec(),
            values: slews.iter().map(|s| loads.iter().map(|c| quantity.of(&entry(REFERENCE_VDD, REFERENCE_TEMP, *s, *c))).collect()).collect(),
        }
    }

    #[test]
    fn a_scaling_in_the_span_is_recovered_between_anchors_and_in_the_last_interval() {
        let (model, _) = synthetic();
        let cell = &model.cell[0];
        let arc = &cell.arc[0];
        let slews = [5.0, 10.0, 40.0, 640.0, 960.0, 1280.0];
        let loads = [0.36, 0.72, 2.88, 17.28, 23.04];
        // between supplies and temperatures, the last supply interval, and a cold corner
        for (vdd, temp) in [(0.475, 50.0), (0.80, 100.0), (0.60, 10.0), (0.375, -25.0)] {
            let k = slew_factor(vdd, temp);
            for quantity in Quantity::ALL {
                let table = model.predict_table(cell, arc, quantity, vdd, temp, k, &reference_table(quantity, &slews, &loads)).unwrap();
                for (i, s) in slews.iter().enumerate() {
                    for (j, c) in loads.iter().enumerate() {
                        // a delay is judged on its shifted time, the scale it is fitted on
                        let shift = if quantity.kind() == Kind::Delay { SHIFT * k * s } else { 0.0 };
                        let expected = quantity.of(&entry(vdd, temp, *s, *c)) + shift;
                        let got = table.values[i][j] + shift;
                        let tolerance = if quantity.kind() == Kind::Delay { 2e-6 } else { 1e-4 };
                        assert!((got - expected).abs() <= tolerance * expected.abs().max(1e-2), "{} at {vdd} V, {temp} C, {s} ps, {c} fF: {got} against {expected}", quantity.name());
                    }
                }
            }
        }
        let z = 0.2 * scaling(0.80, 100.0, 20.0, 0.36);
        let capacitance = model.predict_scalar(Kind::Capacitance, &cell.pin[0].rise_capacitance, 0.5, 0.80, 100.0).unwrap();
        assert!((capacitance - 0.5 * z.exp()).abs() < 1e-5);
        let leakage = model.predict_scalar(Kind::Leakage, &cell.leakage[1].power, 30.0, 0.80, 100.0).unwrap();
        assert!((leakage - leakage_at(0.80, 100.0, 30.0)).abs() < 1e-4 * leakage);
    }

    #[test]
    fn a_negative_delay_at_an_anchor_is_fitted_on_the_shifted_scale() {
        let (model, series) = synthetic();
        let fast = series.corners.iter().position(|c| (c.vdd - 0.90).abs() < 1e-9 && c.temp < -30.0).unwrap();
        let negative = entry(0.90, -40.0, 1280.0, 0.36).delay_rise;
        assert!(negative < 0.0, "the synthetic delay at 0.90 V, -40 C, 1280 ps is {negative}");
        let misses = judge(&model, &model.cell[0], &series).unwrap();
        let at = misses.iter().find(|m| m.table.ends_with("cell_rise") && m.corner == series.corners[fast].name && (m.load - 0.36).abs() < 1e-9 && (m.slew - series.corners[fast].slews[5]).abs() < 1e-9).unwrap();
        assert!((at.predicted - negative).abs() < 1e-3, "{} against {negative}", at.predicted);
    }

    #[test]
    fn an_energy_that_crosses_zero_between_anchors_is_fitted_linearly() {
        let (model, _) = synthetic();
        let at = |vdd: f64| entry(vdd, 25.0, 1280.0, 5.76).energy_rise;
        assert!(at(0.35) > 0.0 && at(0.70) < 0.0, "the synthetic energy does not cross zero between anchors");
        let cell = &model.cell[0];
        let slews = [1280.0];
        let loads = [0.36, 5.76, 23.04];
        for vdd in [0.375, 0.475, 0.60] {
            let table = model.predict_table(cell, &cell.arc[0], Quantity::RisePower, vdd, 25.0, slew_factor(vdd, 25.0), &reference_table(Quantity::RisePower, &slews, &loads)).unwrap();
            for (j, c) in loads.iter().enumerate() {
                let expected = entry(vdd, 25.0, 1280.0, *c).energy_rise;
                assert!((table.values[0][j] - expected).abs() < 1e-6, "{vdd} V, {c} fF: {} against {expected}", table.values[0][j]);
            }
        }
    }

    #[test]
    fn leaving_out_an_anchor_of_an_exact_set_misses_nothing() {
        let list = readings(&|_, _, _| {});
        let refs: Vec<&AnchorCell> = list.iter().collect();
        let series = with_leakage(fit::series(&refs).unwrap());
        let misses = leave_one_out(std::slice::from_ref(&series), &RANKS, SHIFT, &Kind::ALL).unwrap();
        assert_eq!(misses.iter().filter(|m| m.kind == Kind::Delay).count(), 39 * 2 * 30);
        let worst = misses.iter().max_by(|a, b| a.ratio.total_cmp(&b.ratio)).unwrap();
        assert!(worst.ratio < 1e-3, "worst {worst:?}");
        // the unconfirmed anchor is not judged, and the state is fitted without it
        assert_eq!(misses.iter().filter(|m| m.kind == Kind::Leakage).count(), 47 + 46);
        let (model, _) = synthetic();
        assert_eq!(model.cell[0].leakage[1].fitted_without, vec!["c0.45_-40".to_string()]);
    }

    #[test]
    fn leaving_out_a_planted_anchor_finds_exactly_its_error() {
        // the anchor at 0.50 V, 25 C reads 10 % slow on every rising slew
        let mut list = readings(&|_, _, _| {});
        let planted = list.iter().position(|r| (r.vdd - 0.50).abs() < 1e-9 && (r.temp - 25.0).abs() < 1e-9).unwrap();
        for row in &mut list[planted].states[0].entries {
            for e in row {
                e.slew_rise *= 1.10;
            }
        }
        let refs: Vec<&AnchorCell> = list.iter().collect();
        let series = with_leakage(fit::series(&refs).unwrap());
        let misses = leave_one_out(std::slice::from_ref(&series), &Ranks { slew: 5, ..RANKS }, SHIFT, &[Kind::Slew]).unwrap();
        let at: Vec<&Miss> = misses.iter().filter(|m| m.corner == "c0.5_25" && m.table.ends_with("rise_transition")).collect();
        assert_eq!(at.len(), 30);
        for miss in at {
            let truth = miss.measured / 1.10;
            assert!((miss.predicted - truth).abs() <= 1e-6 * truth, "{miss:?}");
        }
    }

    #[test]
    fn shapes_are_signed_the_same_in_either_row_order() {
        let vectors = vec![vec![0.0, 1.0, 2.0, 3.5], vec![0.0, -2.0, -4.1, -7.0], vec![0.0, 0.5, 1.0, 1.8]];
        let reversed: Vec<Vec<f64>> = vectors.iter().rev().cloned().collect();
        let a = learn(&vectors, 2, None).unwrap();
        let b = learn(&reversed, 2, None).unwrap();
        for (x, y) in a.iter().zip(&b) {
            for (p, q) in x.iter().zip(y) {
                assert!((p - q).abs() < 1e-9);
            }
        }
        assert!(learn(&vectors, 4, None).is_err(), "more shapes than anchors");
        assert!(learn(&[vec![0.0, f64::NAN, 1.0]], 1, None).is_err(), "no complete vector");
    }

    #[test]
    fn a_model_that_is_not_whole_is_refused() {
        let (model, _) = synthetic();
        let text = model.text().unwrap();
        assert!(Model::parse(&text, "m").is_ok());
        assert!(Model::parse(&text[..text.len() / 2], "m").is_err());
        assert!(Model::parse("generator = 3\n", "m").is_err());
        let mut short = model.clone();
        short.cell[0].arc[0].cell_rise.pop();
        assert!(short.check().is_err());
        let mut other = model.clone();
        other.flavour = "SL".into();
        assert!(other.check().is_err(), "an R cell in an SL model");
        let mut bad = model.clone();
        bad.cell[0].leakage[0].power[0] = f64::NAN;
        assert!(bad.check().is_err());
        let mut shapes = model.clone();
        shapes.shapes.delay.pop();
        assert!(shapes.check().is_err(), "fewer shapes than the rank");
        assert!(Model::load(Path::new("models/nokit.toml"), Flavour::R).is_err());
    }

    #[test]
    fn one_point_off_the_grid_in_both_axes_and_in_the_last_interval() {
        let (model, _) = synthetic();
        let cell = &model.cell[0];
        let arc = &cell.arc[0];
        // reference tables straight in ln s and ln c on each quantity's scale, every corner different
        let time = |s: f64, c: f64| (1.2 + 0.3 * s.ln() + 0.5 * c.ln()).exp();
        let slew = |s: f64, c: f64| (0.5 + 0.4 * s.ln() + 0.2 * c.ln()).exp();
        let energy = |s: f64, c: f64| 0.01 + 0.002 * s.ln() + 0.003 * c.ln();
        let table = |f: &dyn Fn(f64, f64) -> f64| Table {
            index_1: SLEWS.to_vec(),
            index_2: LOADS.to_vec(),
            values: SLEWS.iter().map(|s| LOADS.iter().map(|c| f(*s, *c)).collect()).collect(),
        };
        let delays = table(&|s, c| time(s, c) - SHIFT * s);
        let slews = table(&slew);
        let energies = table(&energy);
        for (vdd, temp) in [(0.475, 75.0), (0.70, 25.0)] {
            let k = if (vdd, temp) == (0.70, 25.0) { 1.0 } else { slew_factor(vdd, temp) };
            for (s, c) in [(37.0, 3.3), (1000.0, 20.0), (SLEWS[2], LOADS[1])] {
                let z = scaling(vdd, temp, s, c);
                let corner_slew = k * s;
                let delay = model.predict_point(cell, arc, Quantity::CellRise, vdd, temp, k, &delays, corner_slew, c).unwrap();
                let want = time(s, c) * k * z.exp() - SHIFT * corner_slew;
                assert!((delay - want).abs() <= 1e-4 * want.abs(), "delay at {vdd} V, {temp} C, {s} ps, {c} fF: {delay} against {want}");
                let transition = model.predict_point(cell, arc, Quantity::RiseTransition, vdd, temp, k, &slews, corner_slew, c).unwrap();
                let want = slew(s, c) * (1.3 * z).exp();
                assert!((transition - want).abs() <= 1e-4 * want, "slew at {vdd} V, {temp} C, {s} ps, {c} fF: {transition} against {want}");
                let power = model.predict_point(cell, arc, Quantity::RisePower, vdd, temp, k, &energies, corner_slew, c).unwrap();
                let want = energy(s, c) + 0.01 * z;
                assert!((power - want).abs() <= 1e-5, "energy at {vdd} V, {temp} C, {s} ps, {c} fF: {power} against {want}");
            }
        }
        // on the grid it is the table's own entry
        let at_grid = model.predict_table(cell, arc, Quantity::CellRise, 0.475, 75.0, slew_factor(0.475, 75.0), &delays).unwrap();
        let point = model.predict_point(cell, arc, Quantity::CellRise, 0.475, 75.0, slew_factor(0.475, 75.0), &delays, at_grid.index_1[3], LOADS[2]).unwrap();
        assert!((point - at_grid.values[3][2]).abs() <= 1e-6 * point.abs());
    }

    #[test]
    fn the_self_check_entry_is_the_worst_interior_miss_in_either_order() {
        let (model, series) = synthetic();
        let corner = |vdd: f64, temp: f64| series.corners.iter().find(|c| (c.vdd - vdd).abs() < 1e-9 && (c.temp - temp).abs() < 1e-9).unwrap();
        let (interior, other, end) = (corner(0.50, 25.0), corner(0.625, -40.0), corner(0.35, -40.0));
        let miss = |at: &fit::AnchorCorner, table: &str, kind: Kind, i: usize, j: usize, predicted: f64| {
            Miss::at(&series.cell, format!("A to Y {table}"), kind, at, at.slews[i], LOADS[j], 100.0, predicted, 1.0)
        };
        let smaller = miss(other, "cell_fall", Kind::Delay, 1, 2, 104.0);
        let larger = miss(interior, "rise_transition", Kind::Slew, 4, 3, 106.0);
        let at_an_end = miss(end, "cell_rise", Kind::Delay, 0, 0, 150.0);
        let energy = miss(interior, "rise_power", Kind::Energy, 5, 4, 190.0);
        for list in [vec![smaller.clone(), larger.clone(), at_an_end.clone(), energy.clone()], vec![energy, at_an_end, larger, smaller]] {
            let mut checked = model.clone();
            set_checks(&mut checked, std::slice::from_ref(&series), &list).unwrap();
            let entry = checked.cell[0].arc[0].check.clone().unwrap();
            assert_eq!((entry.slew, entry.load, entry.table.as_str(), entry.anchor.as_str()), (SLEWS[4], LOADS[3], "rise_transition", interior.name.as_str()));
            assert!((entry.ratio - 2.0).abs() < 1e-9, "{}", entry.ratio);
        }
        let mut unchecked = model.clone();
        assert!(set_checks(&mut unchecked, std::slice::from_ref(&series), &[]).is_err(), "a state with no miss");
        let mut off = model.clone();
        set_checks(&mut off, std::slice::from_ref(&series), &[miss(interior, "cell_fall", Kind::Delay, 1, 2, 104.0)]).unwrap();
        off.cell[0].arc[0].check.as_mut().unwrap().slew = 7.0;
        assert!(off.check().is_err(), "a self-check entry off the sub-grid");
    }
}
