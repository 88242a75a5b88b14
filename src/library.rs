use anyhow::{Context, Result, bail, ensure};

use crate::characterise::{self, Entry, Prepared};
use crate::deck;
use crate::fit::{self, Kind, Quantity, StateKey};
use crate::grid::Centres;
use crate::interp;
use crate::logic::Arc;
use crate::shape::Model;
use crate::tables::{CellTables, InputPin, LeakageState, Table, TimingArc};

/// the bound of delay and slew against ngspice off the grid
pub const BOUND_RELATIVE: f64 = 0.05;
pub const BOUND_ABSOLUTE_PS: f64 = 2.0;

/// the bound of a leakage state against ngspice: the held-out bound, or what the two leakage
/// solutions of one state may disagree by
pub const LEAKAGE_RELATIVE: f64 = 0.05;
pub const LEAKAGE_ABSOLUTE_PW: f64 = crate::leakage::AGREE_WATTS * 1e12;

/// temperatures that the sign-off range covers, C
pub const TEMPERATURES: (f64, f64) = (-40.0, 125.0);

/// Why a corner lies outside what the model was fitted on, or none: a supply outside the
/// anchors' supplies or a temperature outside -40 to 125 C.
pub fn extrapolation(model: &Model, vdd: f64, temp: f64) -> Option<String> {
    let supplies = model.anchors.iter().map(|a| a[0]);
    let low = supplies.clone().fold(f64::INFINITY, f64::min);
    let high = supplies.fold(f64::NEG_INFINITY, f64::max);
    let mut reasons = Vec::new();
    if !(vdd >= low && vdd <= high) {
        reasons.push(format!("the supply {vdd} V lies outside the anchors' {low} to {high} V"));
    }
    if !(temp >= TEMPERATURES.0 && temp <= TEMPERATURES.1) {
        reasons.push(format!("the temperature {temp} C lies outside {} to {} C", TEMPERATURES.0, TEMPERATURES.1));
    }
    if reasons.is_empty() {
        return None;
    }
    Some(format!("model extrapolation: {}", reasons.join(" and ")))
}

fn side_of(arc: &Arc) -> Option<Vec<(String, bool)>> {
    if arc.side.is_empty() { None } else { Some(arc.side.clone()) }
}

/// the table of one arc state in a cell's tables: its `when` group, or the default arc of a
/// single-input cell
pub fn state_table<'a>(tables: &'a CellTables, arc: &Arc) -> Result<&'a TimingArc> {
    let side = side_of(arc);
    tables
        .outputs
        .iter()
        .filter(|output| output.name == arc.output)
        .flat_map(|output| &output.timing)
        .find(|timing| timing.related_pin == arc.input && timing.side == side)
        .with_context(|| format!("{}: no table of {} to {} side {}", tables.cell, arc.input, arc.output, deck::side_label(&arc.side)))
}

/// Every table, pin capacitance and leakage state of one cell at a corner, from the
/// reference corner's tables of the same cell and the model. `prepared` is the reference
/// corner's, and `k` the flavour's slew factor at the corner.
pub fn predict(model: &Model, prepared: &Prepared, reference: &CellTables, vdd: f64, temp: f64, k: f64) -> Result<CellTables> {
    let cell = model.cell(&prepared.cell.name)?;
    let mut states = Vec::new();
    for arc in &prepared.arcs {
        let key = StateKey { input: arc.input.clone(), output: arc.output.clone(), side: deck::side_label(&arc.side) };
        let arc_model = cell.arc(&key)?;
        let at_reference = state_table(reference, arc)?;
        let table = |quantity: Quantity, table: &Table| model.predict_table(cell, arc_model, quantity, vdd, temp, k, table);
        states.push(TimingArc {
            related_pin: arc.input.clone(),
            side: side_of(arc),
            sense: arc.sense,
            cell_rise: table(Quantity::CellRise, &at_reference.cell_rise)?,
            cell_fall: table(Quantity::CellFall, &at_reference.cell_fall)?,
            rise_transition: table(Quantity::RiseTransition, &at_reference.rise_transition)?,
            fall_transition: table(Quantity::FallTransition, &at_reference.fall_transition)?,
            rise_power: table(Quantity::RisePower, &at_reference.rise_power)?,
            fall_power: table(Quantity::FallPower, &at_reference.fall_power)?,
        });
    }
    let outputs = characterise::output_pins(prepared, &states)?;

    let mut inputs = Vec::new();
    for pin in &reference.inputs {
        let pin_model = cell.pin.iter().find(|p| p.name == pin.name).with_context(|| format!("{}: pin {} is not in the model", cell.name, pin.name))?;
        inputs.push(InputPin {
            name: pin.name.clone(),
            rise_capacitance: model.predict_scalar(Kind::Capacitance, &pin_model.rise_capacitance, pin.rise_capacitance, vdd, temp)?,
            fall_capacitance: model.predict_scalar(Kind::Capacitance, &pin_model.fall_capacitance, pin.fall_capacitance, vdd, temp)?,
        });
    }
    let mut leakage = Vec::new();
    for state in &reference.leakage {
        let when = deck::side_label(&state.inputs);
        let state_model = cell.leakage.iter().find(|l| l.when == when).with_context(|| format!("{}: leakage when {when} is not in the model", cell.name))?;
        leakage.push(LeakageState { inputs: state.inputs.clone(), value: model.predict_scalar(Kind::Leakage, &state_model.power, state.value, vdd, temp)? });
    }
    ensure!(!leakage.is_empty(), "{}: no leakage state", cell.name);
    let cell_leakage_power = leakage.iter().map(|s| s.value).sum::<f64>() / leakage.len() as f64;
    Ok(CellTables { cell: cell.name.clone(), area: reference.area, inputs, outputs, leakage, cell_leakage_power })
}

// the self-check

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Place {
    /// the sub-grid entry of the state's worst leave-one-anchor-out error, read exactly
    SubGrid,
    /// the state's worst centre from the grid check, read by bilinear lookup
    Centre,
    /// one input state's leakage_power
    Leakage,
}

impl Place {
    pub fn name(self) -> &'static str {
        match self {
            Place::SubGrid => "sub-grid entry",
            Place::Centre => "worst centre",
            Place::Leakage => "input state",
        }
    }

    /// the relative and absolute allowance, in ps or pW
    pub fn allowance(self) -> (f64, f64) {
        match self {
            Place::SubGrid => (fit::SHARE_RELATIVE, fit::SHARE_ABSOLUTE_PS),
            Place::Centre => (BOUND_RELATIVE, BOUND_ABSOLUTE_PS),
            Place::Leakage => (LEAKAGE_RELATIVE, LEAKAGE_ABSOLUTE_PW),
        }
    }

    /// error of a table value over what this place allows against ngspice
    pub fn ratio(self, table: f64, ngspice: f64) -> f64 {
        let (relative, absolute) = self.allowance();
        (table - ngspice).abs() / (relative * ngspice.abs()).max(absolute)
    }
}

const CHECKED: [Quantity; 4] = [Quantity::CellRise, Quantity::CellFall, Quantity::RiseTransition, Quantity::FallTransition];

fn pick(timing: &TimingArc, quantity: Quantity) -> &Table {
    match quantity {
        Quantity::CellRise => &timing.cell_rise,
        Quantity::CellFall => &timing.cell_fall,
        Quantity::RiseTransition => &timing.rise_transition,
        Quantity::FallTransition => &timing.fall_transition,
        Quantity::RisePower => &timing.rise_power,
        Quantity::FallPower => &timing.fall_power,
    }
}

fn measured(entry: &Entry, quantity: Quantity) -> f64 {
    match quantity {
        Quantity::CellRise => entry.delay_rise,
        Quantity::CellFall => entry.delay_fall,
        Quantity::RiseTransition => entry.slew_rise,
        Quantity::FallTransition => entry.slew_fall,
        Quantity::RisePower => entry.energy_rise,
        Quantity::FallPower => entry.energy_fall,
    }
}

/// one place of one arc state where the written library is run again
#[derive(Clone, Debug, PartialEq)]
pub struct CheckPoint {
    /// index into the cell's arc states
    pub arc: usize,
    pub label: String,
    pub place: Place,
    pub slew: f64,
    pub load: f64,
    /// the library's delay and slew there, in the order of `CHECKED`
    pub table: [f64; 4],
}

fn position(axis: &[f64], value: f64, what: &str) -> Result<usize> {
    axis.iter().position(|&v| v == value).with_context(|| format!("{what} {value} is not a breakpoint of the cell's grid"))
}

/// Both places of every arc state in the written tables at a corner. `prepared` is the
/// corner's, whose reference axes the model's entry and the grid check's centre are given in.
pub fn check_points(model: &Model, centres: &Centres, prepared: &Prepared, tables: &CellTables) -> Result<Vec<CheckPoint>> {
    let name = &prepared.cell.name;
    let cell = model.cell(name)?;
    let reference_slews = &prepared.reference_slews;
    let mut points = Vec::new();
    for (a, arc) in prepared.arcs.iter().enumerate() {
        let side = deck::side_label(&arc.side);
        let key = StateKey { input: arc.input.clone(), output: arc.output.clone(), side: side.clone() };
        let label = format!("{name} {}", key.label());
        let timing = state_table(tables, arc)?;
        let (slews, loads) = (&timing.cell_rise.index_1, &timing.cell_rise.index_2);
        ensure!(slews.len() == reference_slews.len() && loads == &prepared.loads, "{label}: the written table is not on the cell's grid");

        // the model's worst sub-grid entry, where lookup is exact
        let entry = cell.arc(&key)?.check.as_ref().with_context(|| format!("{label}: the model names no self-check entry, so it must be fitted again"))?;
        let i = position(reference_slews, entry.slew, &format!("{label}: self-check slew"))?;
        let j = position(loads, entry.load, &format!("{label}: self-check load"))?;
        let mut table = [0.0; 4];
        for (value, quantity) in table.iter_mut().zip(CHECKED) {
            *value = pick(timing, quantity).values[i][j];
        }
        points.push(CheckPoint { arc: a, label: label.clone(), place: Place::SubGrid, slew: slews[i], load: loads[j], table });

        // the grid check's worst centre, by bilinear lookup
        let centre = centres.of(name, &arc.input, &arc.output, &side)?;
        let i = position(reference_slews, centre.slews[0], &format!("{label}: centre slew"))?;
        let j = position(loads, centre.loads[0], &format!("{label}: centre load"))?;
        if reference_slews.get(i + 1) != Some(&centre.slews[1]) || loads.get(j + 1) != Some(&centre.loads[1]) {
            bail!("{label}: the grid check's centre {:?} ps, {:?} fF is no interval of the cell's grid, so the check must be run again", centre.slews, centre.loads);
        }
        let (slew, load) = (0.5 * (slews[i] + slews[i + 1]), 0.5 * (loads[j] + loads[j + 1]));
        let mut table = [0.0; 4];
        for (value, quantity) in table.iter_mut().zip(CHECKED) {
            let t = pick(timing, quantity);
            *value = interp::bilinear(&t.index_1, &t.index_2, &t.values, slew, load)?;
        }
        points.push(CheckPoint { arc: a, label, place: Place::Centre, slew, load, table });
    }
    Ok(points)
}

/// one value of the self-check
#[derive(Clone, Debug, PartialEq)]
pub struct Judged {
    pub label: String,
    pub table_name: &'static str,
    pub place: Place,
    pub slew: f64,
    pub load: f64,
    pub table: f64,
    pub ngspice: f64,
    pub ratio: f64,
}

impl Judged {
    pub fn misses(&self) -> bool {
        !(self.ratio <= 1.0)
    }

    pub fn describe(&self) -> String {
        let (relative, absolute) = self.place.allowance();
        let error = 100.0 * (self.table - self.ngspice) / self.ngspice.abs();
        if self.place == Place::Leakage {
            return format!(
                "{} {}: {:.4} pW in the table against {:.4} pW in ngspice ({error:+.2} %), {:.2} of {} % or {absolute:.2} pW",
                self.label,
                self.table_name,
                self.table,
                self.ngspice,
                self.ratio,
                relative * 100.0
            );
        }
        let allowed = format!("{} % or {absolute:.2} ps", relative * 100.0);
        format!(
            "{} {} at the {} {} ps, {} fF: {:.3} ps in the table against {:.3} ps in ngspice ({:+.2} %), {:.2} of {allowed}",
            self.label,
            self.table_name,
            self.place.name(),
            crate::kit::format_number(self.slew),
            crate::kit::format_number(self.load),
            self.table,
            self.ngspice,
            error,
            self.ratio
        )
    }
}

/// every checked value of the points against ngspice's entries there, in the same order
pub fn judge(points: &[CheckPoint], entries: &[Entry]) -> Result<Vec<Judged>> {
    ensure!(points.len() == entries.len(), "{} self-check points but {} runs", points.len(), entries.len());
    let mut judged = Vec::new();
    for (point, entry) in points.iter().zip(entries) {
        for (k, quantity) in CHECKED.into_iter().enumerate() {
            let (table, ngspice) = (point.table[k], measured(entry, quantity));
            ensure!(table.is_finite() && ngspice.is_finite(), "{} {}: {table} in the table against {ngspice} in ngspice", point.label, quantity.name());
            judged.push(Judged {
                label: point.label.clone(),
                table_name: quantity.name(),
                place: point.place,
                slew: point.slew,
                load: point.load,
                table,
                ngspice,
                ratio: point.place.ratio(table, ngspice),
            });
        }
    }
    Ok(judged)
}

/// A state's leakage at the corner: confirmed by the second solution, or the two solutions'
/// device sums where they disagree, pW
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum LeakageReference {
    Confirmed(f64),
    Disagreeing(f64, f64),
}

/// Every leakage state of the written tables against ngspice, in the same state order. A state
/// whose two solutions disagree is judged against each of them.
pub fn judge_leakage(cell: &str, states: &[LeakageState], ngspice: &[LeakageReference]) -> Result<Vec<Judged>> {
    ensure!(!states.is_empty(), "{cell}: no leakage state to judge");
    ensure!(states.len() == ngspice.len(), "{cell}: {} leakage states in the table but {} in ngspice", states.len(), ngspice.len());
    let mut judged = Vec::new();
    for (state, reference) in states.iter().zip(ngspice) {
        let label = format!("{cell} {}", deck::side_label(&state.inputs));
        let against = match *reference {
            LeakageReference::Confirmed(value) => vec![(label.clone(), value)],
            LeakageReference::Disagreeing(first, second) => vec![(format!("{label} (first solution)"), first), (format!("{label} (second solution)"), second)],
        };
        for (label, ngspice) in against {
            ensure!(state.value.is_finite() && state.value > 0.0 && ngspice.is_finite() && ngspice > 0.0, "{label} leakage_power: {} pW in the table against {ngspice} pW in ngspice", state.value);
            judged.push(Judged {
                label,
                table_name: "leakage_power",
                place: Place::Leakage,
                slew: f64::NAN,
                load: f64::NAN,
                table: state.value,
                ngspice,
                ratio: Place::Leakage.ratio(state.value, ngspice),
            });
        }
    }
    Ok(judged)
}

/// the value of largest error over its allowance, the first of equals
pub fn worst(judged: &[Judged]) -> Option<&Judged> {
    let mut worst: Option<&Judged> = None;
    for one in judged {
        if worst.is_none_or(|w| one.ratio > w.ratio) {
            worst = Some(one);
        }
    }
    worst
}

/// none when every value is within its allowance, else why the cell is left out
pub fn verdict(judged: &[Judged]) -> Result<Option<String>> {
    let worst = worst(judged).context("the self-check judged no value")?;
    if !worst.misses() {
        return Ok(None);
    }
    let misses = judged.iter().filter(|j| j.misses()).count();
    Ok(Some(format!("self-check misses at {misses} of {} values, worst {}", judged.len(), worst.describe())))
}
