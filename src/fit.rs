use std::collections::BTreeMap;

use anyhow::{Context, Result, bail, ensure};
use nalgebra::DMatrix;
use serde::{Deserialize, Serialize};

use crate::anchors::{AnchorCell, AnchorState, LeakageAnchor};
use crate::characterise::Entry;
use crate::deck;

pub const SHARE_RELATIVE: f64 = 0.03;
pub const SHARE_ABSOLUTE_PS: f64 = 1.20;
pub const LEAKAGE_ABSOLUTE_PW: f64 = 0.02;

/// anchors whose supply lies in this range score the basis; the end supplies measure extrapolation
pub const INTERIOR_SUPPLIES: (f64, f64) = (0.40, 0.70);

pub const REFERENCE_VDD: f64 = 0.70;
pub const REFERENCE_TEMP: f64 = 25.0;

/// singular values below this fraction of the largest are dropped
const SINGULAR_CUT: f64 = 1e-12;

/// significant digits kept of every coefficient
const DIGITS: usize = 6;

/// the scale on which a quantity is fitted
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Scale {
    /// logarithm of the delay plus the ramp's time to the input threshold, over the slew factor
    ShiftedLog,
    Log,
    /// (E - E_ref) / E_arc
    Linear,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Delay,
    Slew,
    Energy,
    Capacitance,
    Leakage,
}

impl Kind {
    pub const ALL: [Kind; 5] = [Kind::Delay, Kind::Slew, Kind::Energy, Kind::Capacitance, Kind::Leakage];

    pub fn name(self) -> &'static str {
        match self {
            Kind::Delay => "delay",
            Kind::Slew => "slew",
            Kind::Energy => "internal energy",
            Kind::Capacitance => "pin capacitance",
            Kind::Leakage => "leakage",
        }
    }
}

/// one table of an arc state, by its Liberty name
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Quantity {
    CellRise,
    CellFall,
    RiseTransition,
    FallTransition,
    RisePower,
    FallPower,
}

impl Quantity {
    pub const ALL: [Quantity; 6] = [
        Quantity::CellRise,
        Quantity::CellFall,
        Quantity::RiseTransition,
        Quantity::FallTransition,
        Quantity::RisePower,
        Quantity::FallPower,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Quantity::CellRise => "cell_rise",
            Quantity::CellFall => "cell_fall",
            Quantity::RiseTransition => "rise_transition",
            Quantity::FallTransition => "fall_transition",
            Quantity::RisePower => "rise_power",
            Quantity::FallPower => "fall_power",
        }
    }

    pub fn kind(self) -> Kind {
        match self {
            Quantity::CellRise | Quantity::CellFall => Kind::Delay,
            Quantity::RiseTransition | Quantity::FallTransition => Kind::Slew,
            Quantity::RisePower | Quantity::FallPower => Kind::Energy,
        }
    }

    pub fn scale(self) -> Scale {
        match self.kind() {
            Kind::Delay => Scale::ShiftedLog,
            Kind::Energy => Scale::Linear,
            _ => Scale::Log,
        }
    }

    pub fn of(self, entry: &Entry) -> f64 {
        match self {
            Quantity::CellRise => entry.delay_rise,
            Quantity::CellFall => entry.delay_fall,
            Quantity::RiseTransition => entry.slew_rise,
            Quantity::FallTransition => entry.slew_fall,
            Quantity::RisePower => entry.energy_rise,
            Quantity::FallPower => entry.energy_fall,
        }
    }
}

/// The fit's share of the bound at one value: 3 % or 1.20 ps for delay and slew, 3 % or 3 % of
/// the table's mean magnitude at that corner for energy, 3 % for capacitance, 3 % or 0.02 pW for
/// leakage. `magnitude` is that mean magnitude and is read for energy only.
pub fn share(kind: Kind, value: f64, magnitude: f64) -> f64 {
    let relative = SHARE_RELATIVE * value.abs();
    match kind {
        Kind::Delay | Kind::Slew => relative.max(SHARE_ABSOLUTE_PS),
        Kind::Energy => relative.max(SHARE_RELATIVE * magnitude),
        Kind::Capacitance => relative,
        Kind::Leakage => relative.max(LEAKAGE_ABSOLUTE_PW),
    }
}

// basis

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Basis {
    /// "spline": natural cubic spline in 1/V through the knots; "polynomial": powers of 0.70/V - 1
    pub supply: String,
    /// knots of the spline, V
    #[serde(default, skip_serializing_if = "Vec::is_empty")]
    pub supply_knots: Vec<f64>,
    /// highest power of the polynomial
    #[serde(default, skip_serializing_if = "is_zero")]
    pub supply_degree: usize,
    /// highest power of (T - 25 C) / 100 C
    pub temperature_degree: usize,
    /// highest total power of the normalised ln s and ln c in the table terms
    pub table_degree: usize,
    /// ln k(V, T) of the committed grid as one more term in supply and temperature
    #[serde(default, skip_serializing_if = "is_false")]
    pub slew_factor: bool,
    /// highest total power of 0.70/V - 1 and (T - 25 C) / 100 C in the terms of pin capacitance
    /// and leakage, the temperature's power at most two
    pub scalar_degree: usize,
}

fn is_zero(value: &usize) -> bool {
    *value == 0
}

fn is_false(value: &bool) -> bool {
    !*value
}

/// a natural cubic regression spline's basis in x, without its constant (Hastie, Tibshirani and
/// Friedman, The Elements of Statistical Learning, section 5.2.1)
fn natural_spline_terms(knots: &[f64], x: f64) -> Vec<f64> {
    let count = knots.len();
    let last = knots[count - 1];
    let before = knots[count - 2];
    let cube = |v: f64| if v > 0.0 { v * v * v } else { 0.0 };
    let d = |k: usize| (cube(x - knots[k]) - cube(x - last)) / (last - knots[k]);
    let mut terms = vec![x];
    for k in 0..count - 2 {
        terms.push(d(k) - (cube(x - before) - cube(x - last)) / (last - before));
    }
    terms
}

impl Basis {
    pub fn check(&self) -> Result<()> {
        match self.supply.as_str() {
            "spline" => {
                ensure!(self.supply_knots.len() >= 3, "a supply spline needs three knots or more");
                ensure!(self.supply_degree == 0, "a supply spline takes knots, not a degree");
                ensure!(self.supply_knots.iter().all(|v| v.is_finite() && *v > 0.0), "supply knots must be positive volts");
                ensure!(self.supply_knots.windows(2).all(|pair| pair[1] > pair[0]), "supply knots must rise");
            }
            "polynomial" => {
                ensure!(self.supply_degree >= 1, "a supply polynomial needs a degree of one or more");
                ensure!(self.supply_knots.is_empty(), "a supply polynomial takes a degree, not knots");
            }
            other => bail!("supply form {other} is neither spline nor polynomial"),
        }
        ensure!(self.temperature_degree <= 3, "temperature degree {} is above 3", self.temperature_degree);
        ensure!(self.table_degree <= 4, "table degree {} is above 4", self.table_degree);
        ensure!((1..=5).contains(&self.scalar_degree), "scalar degree {} is not 1 to 5", self.scalar_degree);
        Ok(())
    }

    pub fn label(&self) -> String {
        let supply = match self.supply.as_str() {
            "spline" => {
                let knots: Vec<String> = self.supply_knots.iter().map(|v| crate::kit::format_number(*v)).collect();
                format!("spline in 1/V, knots {}", knots.join(" "))
            }
            _ => format!("degree {} in 1/V", self.supply_degree),
        };
        let factor = if self.slew_factor { "; ln k" } else { "" };
        format!("{supply}; degree {} in T{factor}; degree {} in ln s, ln c", self.temperature_degree, self.table_degree)
    }

    pub fn scalar_label(&self) -> String {
        format!("total degree {} in 1/V and T", self.scalar_degree)
    }

    /// terms of pin capacitance and leakage: powers of 0.70/V - 1 and (T - 25 C) / 100 C
    pub fn scalar_terms(&self, vdd: f64, temp: f64) -> Vec<f64> {
        let y = REFERENCE_VDD / vdd - 1.0;
        let w = (temp - REFERENCE_TEMP) / 100.0;
        let mut terms = Vec::new();
        for total in 1..=self.scalar_degree {
            for power in 0..=total.min(2) {
                terms.push(y.powi((total - power) as i32) * w.powi(power as i32));
            }
        }
        terms
    }

    pub fn scalar_count(&self) -> usize {
        self.scalar_terms(REFERENCE_VDD, REFERENCE_TEMP).len()
    }

    /// supply terms at V, each zero at the reference supply
    fn supply_terms(&self, vdd: f64) -> Vec<f64> {
        match self.supply.as_str() {
            "spline" => {
                let knots: Vec<f64> = self.supply_knots.iter().rev().map(|v| 1.0 / v).collect();
                let at = natural_spline_terms(&knots, 1.0 / vdd);
                let reference = natural_spline_terms(&knots, 1.0 / REFERENCE_VDD);
                at.iter().zip(reference).map(|(a, r)| a - r).collect()
            }
            _ => {
                let y = REFERENCE_VDD / vdd - 1.0;
                (1..=self.supply_degree).map(|power| y.powi(power as i32)).collect()
            }
        }
    }

    /// terms in supply and temperature, every one zero at the reference corner, where k is one
    pub fn corner_terms(&self, vdd: f64, temp: f64, k: f64) -> Vec<f64> {
        let w = (temp - REFERENCE_TEMP) / 100.0;
        let supply = self.supply_terms(vdd);
        let mut terms = Vec::new();
        for power in 0..=self.temperature_degree {
            let factor = w.powi(power as i32);
            terms.extend(supply.iter().map(|h| h * factor));
            if power > 0 {
                terms.push(factor);
            }
        }
        if self.slew_factor {
            terms.push(k.ln());
        }
        terms
    }

    /// monomials of the normalised ln s and ln c, the constant first
    pub fn table_terms(&self, sigma: f64, lambda: f64) -> Vec<f64> {
        let mut terms = Vec::new();
        for total in 0..=self.table_degree {
            for a in (0..=total).rev() {
                terms.push(sigma.powi(a as i32) * lambda.powi((total - a) as i32));
            }
        }
        terms
    }

    pub fn terms(&self, vdd: f64, temp: f64, k: f64, sigma: f64, lambda: f64) -> Vec<f64> {
        let corner = self.corner_terms(vdd, temp, k);
        let table = self.table_terms(sigma, lambda);
        corner.iter().flat_map(|c| table.iter().map(move |t| c * t)).collect()
    }

    pub fn corner_count(&self) -> usize {
        self.corner_terms(REFERENCE_VDD, REFERENCE_TEMP, 1.0).len()
    }

    pub fn count(&self) -> usize {
        self.corner_count() * self.table_terms(0.0, 0.0).len()
    }
}

/// position of a value on a logarithmic span, -1 at its low end and +1 at its high end
pub fn normalised(value: f64, span: [f64; 2]) -> f64 {
    let (low, high) = (span[0].ln(), span[1].ln());
    (2.0 * value.ln() - low - high) / (high - low)
}

// least squares

/// coefficients of every column of `values` on `terms`, by SVD
pub fn solve(terms: &DMatrix<f64>, values: &DMatrix<f64>) -> Result<DMatrix<f64>> {
    ensure!(terms.nrows() == values.nrows(), "{} rows of terms against {} of values", terms.nrows(), values.nrows());
    ensure!(terms.nrows() > 0, "no value to fit");
    ensure!(terms.iter().chain(values.iter()).all(|v| v.is_finite()), "a term or value to fit is not a finite number");
    let svd = terms.clone().svd(true, true);
    let largest = svd.singular_values.iter().cloned().fold(0.0, f64::max);
    svd.solve(values, largest * SINGULAR_CUT).map_err(|message| anyhow::anyhow!("least squares: {message}"))
}

/// the value kept in the model file: DIGITS significant digits
pub fn rounded(value: f64) -> f64 {
    format!("{value:.*e}", DIGITS - 1).parse().unwrap_or(f64::NAN)
}

// scales

/// time from the start of the input ramp to its threshold, per ps of table slew
pub fn delay_shift(thresholds: &deck::Thresholds) -> Result<f64> {
    let rising = thresholds.ramp_ps(1.0, true) * thresholds.input_rise;
    let falling = thresholds.ramp_ps(1.0, false) * (1.0 - thresholds.input_fall);
    ensure!(
        (rising - falling).abs() <= 1e-9 * rising.abs(),
        "the input reaches its threshold after {rising} of a slew rising and {falling} falling; one shift per flavour needs them equal"
    );
    ensure!(rising > 0.0 && rising.is_finite(), "the ramp's time to the input threshold is {rising} of a slew");
    Ok(rising)
}

/// Scaled value at a corner against the reference. `slew` is the entry's slew at the corner and
/// `k` the corner's slew factor (delay only), `magnitude` the reference table's mean magnitude
/// (energy only). The delay's shifted time is divided by k because the ramp's own part of it is
/// k times the reference's exactly, and on a slow ramp it is most of the time.
pub fn scaled(scale: Scale, value: f64, reference: f64, slew: f64, reference_slew: f64, k: f64, shift: f64, magnitude: f64) -> Result<f64> {
    let z = match scale {
        Scale::ShiftedLog => {
            let time = value + shift * slew;
            let reference_time = reference + shift * reference_slew;
            ensure!(time > 0.0 && reference_time > 0.0, "output crossing {time} ps after the ramp starts, against {reference_time} ps at the reference; a crossing must follow the start");
            ensure!(k > 0.0 && k.is_finite(), "slew factor {k}");
            (time / k / reference_time).ln()
        }
        Scale::Log => {
            ensure!(value > 0.0 && reference > 0.0, "{value} against {reference} at the reference: the logarithmic scale needs positive values");
            (value / reference).ln()
        }
        Scale::Linear => {
            ensure!(magnitude > 0.0, "the reference table's mean magnitude is {magnitude}");
            (value - reference) / magnitude
        }
    };
    ensure!(z.is_finite(), "scaled value {z} of {value} against {reference}");
    Ok(z)
}

pub fn unscaled(scale: Scale, z: f64, reference: f64, slew: f64, reference_slew: f64, k: f64, shift: f64, magnitude: f64) -> f64 {
    match scale {
        Scale::ShiftedLog => (reference + shift * reference_slew) * k * z.exp() - shift * slew,
        Scale::Log => reference * z.exp(),
        Scale::Linear => reference + magnitude * z,
    }
}

/// mean magnitude of a table, E_arc of the linear scale
pub fn magnitude(values: &[f64]) -> f64 {
    values.iter().map(|v| v.abs()).sum::<f64>() / values.len().max(1) as f64
}

// the anchors of one cell, arranged for fitting

/// one anchor's corner with its slew factor
#[derive(Clone, Debug, PartialEq)]
pub struct AnchorCorner {
    pub name: String,
    pub vdd: f64,
    pub temp: f64,
    pub k: f64,
    /// sub-grid slews at the corner, as its decks ran them
    pub slews: Vec<f64>,
}


/// one fitted table: its values at every anchor, rows by slew
#[derive(Clone, Debug)]
pub struct TableSeries {
    pub quantity: Quantity,
    /// per anchor, rows by slew, columns by load
    pub values: Vec<Vec<Vec<f64>>>,
}

/// one cell's sub-grid tables at every anchor
#[derive(Clone, Debug)]
pub struct CellSeries {
    pub cell: String,
    pub corners: Vec<AnchorCorner>,
    pub reference: usize,
    pub reference_slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// per arc state: label, then its six tables
    pub states: Vec<(StateKey, Vec<TableSeries>)>,
    /// per pin and edge: the capacitance at every anchor
    pub pins: Vec<(String, bool, Vec<f64>)>,
    /// per input state: its label and the leakage at every anchor, none where unconfirmed
    pub leakage: Vec<(String, Vec<Option<f64>>)>,
    /// the leakage corners, the reference among them, and per input state the leakage at each
    pub leakage_corners: Vec<AnchorCorner>,
    pub leakage_reference: usize,
    pub leakage_states: Vec<(String, Vec<Option<f64>>)>,
}

#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub struct StateKey {
    pub input: String,
    pub output: String,
    pub side: String,
}

impl StateKey {
    pub fn of(state: &AnchorState) -> StateKey {
        StateKey { input: state.input.clone(), output: state.output.clone(), side: deck::side_label(&state.side) }
    }

    pub fn label(&self) -> String {
        if self.side == "none" {
            format!("{} to {}", self.input, self.output)
        } else {
            format!("{} to {} side {}", self.input, self.output, self.side)
        }
    }
}

/// arranges one cell's anchor readings, every anchor on the same sub-grid and states
pub fn series(readings: &[&AnchorCell]) -> Result<CellSeries> {
    let first = readings.first().context("no anchor reading")?;
    let cell = first.cell.clone();
    let reference = readings
        .iter()
        .position(|r| (r.vdd - REFERENCE_VDD).abs() < 1e-9 && (r.temp - REFERENCE_TEMP).abs() < 1e-9)
        .with_context(|| format!("{cell}: no reading at the reference corner"))?;
    for reading in readings {
        ensure!(reading.cell == cell, "{} among the anchors of {cell}", reading.cell);
        ensure!(reading.reference_slews == first.reference_slews && reading.loads == first.loads, "{cell} at {}: sub-grid differs from {}", reading.corner, first.corner);
        ensure!(reading.states.len() == first.states.len(), "{cell} at {}: {} arc states against {}", reading.corner, reading.states.len(), first.states.len());
        ensure!(reading.pins.len() == first.pins.len() && reading.leakage.len() == first.leakage.len(), "{cell} at {}: pins or leakage states differ", reading.corner);
    }
    let corners = readings
        .iter()
        .map(|r| AnchorCorner { name: r.corner.clone(), vdd: r.vdd, temp: r.temp, k: r.k, slews: r.slews.clone() })
        .collect();

    let mut states = Vec::new();
    for (s, state) in first.states.iter().enumerate() {
        let key = StateKey::of(state);
        let mut tables = Vec::new();
        for quantity in Quantity::ALL {
            let mut values = Vec::new();
            for reading in readings {
                let other = &reading.states[s];
                ensure!(StateKey::of(other) == key, "{cell} at {}: arc state {} where {} was", reading.corner, StateKey::of(other).label(), key.label());
                values.push(other.entries.iter().map(|row| row.iter().map(|e| quantity.of(e)).collect()).collect());
            }
            tables.push(TableSeries { quantity, values });
        }
        states.push((key, tables));
    }

    let mut pins = Vec::new();
    for (p, pin) in first.pins.iter().enumerate() {
        for rising in [true, false] {
            let values = readings
                .iter()
                .map(|r| {
                    let other = &r.pins[p];
                    ensure!(other.name == pin.name, "{cell} at {}: pin {} where {} was", r.corner, other.name, pin.name);
                    Ok(if rising { other.rise_capacitance } else { other.fall_capacitance })
                })
                .collect::<Result<Vec<_>>>()?;
            pins.push((pin.name.clone(), rising, values));
        }
    }

    let mut leakage = Vec::new();
    for (v, state) in first.leakage.iter().enumerate() {
        let label = deck::side_label(&state.inputs);
        let values = readings
            .iter()
            .map(|r| {
                let other = &r.leakage[v];
                ensure!(other.inputs == state.inputs, "{cell} at {}: leakage states differ", r.corner);
                ensure!(other.value.is_some() != other.unconfirmed.is_some(), "{cell} at {}: leakage state {label} has neither or both of a value and a reason", r.corner);
                Ok(other.value)
            })
            .collect::<Result<Vec<_>>>()?;
        ensure!(values[reference].is_some(), "{cell}: leakage state {label} is unconfirmed at the reference corner, which every other corner is scaled from");
        leakage.push((label, values));
    }

    Ok(CellSeries {
        cell,
        corners,
        reference,
        reference_slews: first.reference_slews.clone(),
        loads: first.loads.clone(),
        states,
        pins,
        leakage,
        leakage_corners: vec![],
        leakage_reference: 0,
        leakage_states: vec![],
    })
}

/// Sets a cell's leakage corners from its readings there, in their order. Every state of the
/// anchors must be read at each, and the reference corner must be one of them.
pub fn attach_leakage(series: &mut CellSeries, readings: &[&LeakageAnchor]) -> Result<()> {
    let cell = series.cell.clone();
    ensure!(!readings.is_empty(), "{cell}: no leakage corner");
    let reference = readings
        .iter()
        .position(|r| (r.vdd - REFERENCE_VDD).abs() < 1e-9 && (r.temp - REFERENCE_TEMP).abs() < 1e-9)
        .with_context(|| format!("{cell}: no leakage reading at the reference corner"))?;
    let mut states = Vec::new();
    for (label, _) in &series.leakage {
        let mut values = Vec::new();
        for reading in readings {
            ensure!(reading.cell == cell, "{} among the leakage corners of {cell}", reading.cell);
            let state = reading
                .leakage
                .iter()
                .find(|state| &deck::side_label(&state.inputs) == label)
                .with_context(|| format!("{cell} at {}: no leakage state {label}", reading.corner))?;
            ensure!(state.value.is_some() != state.unconfirmed.is_some(), "{cell} at {}: leakage state {label} has neither or both of a value and a reason", reading.corner);
            values.push(state.value);
        }
        ensure!(values[reference].is_some(), "{cell}: leakage state {label} is unconfirmed at the reference corner, which every other corner is scaled from");
        states.push((label.clone(), values));
    }
    ensure!(readings[0].leakage.len() == states.len(), "{cell}: {} leakage states at {} against {} at the anchors", readings[0].leakage.len(), readings[0].corner, states.len());
    series.leakage_corners = readings.iter().map(|r| AnchorCorner { name: r.corner.clone(), vdd: r.vdd, temp: r.temp, k: f64::NAN, slews: vec![] }).collect();
    series.leakage_reference = reference;
    series.leakage_states = states;
    Ok(())
}

// fitting

/// one predicted value against the anchor's own
#[derive(Clone, Debug)]
pub struct Miss {
    pub cell: String,
    pub table: String,
    pub kind: Kind,
    pub corner: String,
    pub vdd: f64,
    pub temp: f64,
    pub slew: f64,
    pub load: f64,
    pub measured: f64,
    pub predicted: f64,
    /// error over the share
    pub ratio: f64,
}

impl Miss {
    /// one prediction at an anchor; `magnitude` is the table's mean magnitude there (energy only)
    pub fn at(cell: &str, table: String, kind: Kind, corner: &AnchorCorner, slew: f64, load: f64, measured: f64, predicted: f64, magnitude: f64) -> Miss {
        Miss {
            cell: cell.to_string(),
            table,
            kind,
            corner: corner.name.clone(),
            vdd: corner.vdd,
            temp: corner.temp,
            slew,
            load,
            measured,
            predicted,
            ratio: (predicted - measured).abs() / share(kind, measured, magnitude),
        }
    }

    pub fn relative(&self) -> f64 {
        (self.predicted - self.measured).abs() / self.measured.abs().max(f64::MIN_POSITIVE)
    }
}

/// the coefficients of one cell
#[derive(Clone, Debug)]
pub struct CellFit {
    /// per arc state: per quantity its coefficients, and E_arc of its two energy tables
    pub states: Vec<(StateKey, Vec<Vec<f64>>, [f64; 2])>,
    pub pins: Vec<(String, bool, Vec<f64>)>,
    /// per input state: coefficients and the anchors fitted without it
    pub leakage: Vec<(String, Vec<f64>, Vec<String>)>,
}

struct Prepared<'a> {
    series: &'a CellSeries,
    basis: &'a Basis,
    shift: f64,
    slew_span: [f64; 2],
    load_span: [f64; 2],
}

impl Prepared<'_> {
    fn rows(&self, anchors: &[usize]) -> DMatrix<f64> {
        let series = self.series;
        let columns = self.basis.count();
        let mut terms = Vec::new();
        for &a in anchors {
            let corner = &series.corners[a];
            for slew in &series.reference_slews {
                for load in &series.loads {
                    terms.extend(self.basis.terms(corner.vdd, corner.temp, corner.k, normalised(*slew, self.slew_span), normalised(*load, self.load_span)));
                }
            }
        }
        DMatrix::from_row_slice(terms.len() / columns, columns, &terms)
    }

    fn scalar_rows(&self, anchors: &[usize]) -> DMatrix<f64> {
        let columns = self.basis.scalar_count();
        let terms: Vec<f64> = anchors
            .iter()
            .flat_map(|&a| self.basis.scalar_terms(self.series.corners[a].vdd, self.series.corners[a].temp))
            .collect();
        DMatrix::from_row_slice(anchors.len(), columns, &terms)
    }

    /// scaled values of every table of every state at the anchors, a column per table
    fn scaled_tables(&self, anchors: &[usize]) -> Result<DMatrix<f64>> {
        let series = self.series;
        let r = series.reference;
        let mut columns = Vec::new();
        for (key, tables) in &series.states {
            for table in tables {
                let scale = table.quantity.scale();
                let reference = &table.values[r];
                let magnitude = magnitude(&reference.iter().flatten().copied().collect::<Vec<_>>());
                let mut column = Vec::new();
                for &a in anchors {
                    let corner = &series.corners[a];
                    for (i, slew) in series.reference_slews.iter().enumerate() {
                        for (j, load) in series.loads.iter().enumerate() {
                            let z = scaled(scale, table.values[a][i][j], reference[i][j], corner.slews[i], *slew, corner.k, self.shift, magnitude).with_context(|| {
                                format!("{} {} {} at {}, {slew} ps, {load} fF", series.cell, key.label(), table.quantity.name(), corner.name)
                            })?;
                            column.push(z);
                        }
                    }
                }
                columns.push(column);
            }
        }
        let rows = anchors.len() * series.reference_slews.len() * series.loads.len();
        Ok(DMatrix::from_fn(rows, columns.len(), |row, column| columns[column][row]))
    }
}

fn all_but(count: usize, left_out: Option<usize>) -> Vec<usize> {
    (0..count).filter(|&a| Some(a) != left_out).collect()
}

fn prepared<'a>(series: &'a CellSeries, basis: &'a Basis, shift: f64) -> Prepared<'a> {
    let span = |axis: &[f64]| [axis[0], axis[axis.len() - 1]];
    Prepared { series, basis, shift, slew_span: span(&series.reference_slews), load_span: span(&series.loads) }
}

/// fits one cell on every anchor but `left_out`
pub fn fit_cell(series: &CellSeries, basis: &Basis, shift: f64, left_out: Option<usize>) -> Result<CellFit> {
    let prep = prepared(series, basis, shift);
    let anchors = all_but(series.corners.len(), left_out);
    ensure!(left_out != Some(series.reference), "{}: the reference corner cannot be left out, every table is scaled from it", series.cell);

    let coefficients = solve(&prep.rows(&anchors), &prep.scaled_tables(&anchors)?)?;
    let mut states = Vec::new();
    let mut column = 0;
    for (key, tables) in &series.states {
        let mut per_table = Vec::new();
        let mut magnitudes = [0.0; 2];
        for table in tables {
            per_table.push(coefficients.column(column).iter().copied().collect());
            column += 1;
            let reference: Vec<f64> = table.values[series.reference].iter().flatten().copied().collect();
            match table.quantity {
                Quantity::RisePower => magnitudes[0] = magnitude(&reference),
                Quantity::FallPower => magnitudes[1] = magnitude(&reference),
                _ => {}
            }
        }
        states.push((key.clone(), per_table, magnitudes));
    }

    let r = series.reference;
    let mut pins = Vec::new();
    for (name, rising, values) in &series.pins {
        let z: Vec<f64> = anchors
            .iter()
            .map(|&a| scaled(Scale::Log, values[a], values[r], 0.0, 0.0, 1.0, shift, 0.0))
            .collect::<Result<_>>()
            .with_context(|| format!("{} pin {name}", series.cell))?;
        let beta = solve(&prep.scalar_rows(&anchors), &DMatrix::from_column_slice(z.len(), 1, &z))?;
        pins.push((name.clone(), *rising, beta.iter().copied().collect()));
    }

    let mut leakage = Vec::new();
    for (label, values) in &series.leakage {
        let reference = values[r].context("leakage without its reference")?;
        let used: Vec<usize> = anchors.iter().copied().filter(|&a| values[a].is_some()).collect();
        let without: Vec<String> = anchors.iter().filter(|&&a| values[a].is_none()).map(|&a| series.corners[a].name.clone()).collect();
        let z: Vec<f64> = used
            .iter()
            .map(|&a| scaled(Scale::Log, values[a].unwrap_or(f64::NAN), reference, 0.0, 0.0, 1.0, shift, 0.0))
            .collect::<Result<_>>()
            .with_context(|| format!("{} leakage {label}", series.cell))?;
        ensure!(used.len() > basis.scalar_count(), "{} leakage {label}: {} anchors for {} coefficients", series.cell, used.len(), basis.scalar_count());
        let beta = solve(&prep.scalar_rows(&used), &DMatrix::from_column_slice(z.len(), 1, &z))?;
        leakage.push((label.clone(), beta.iter().copied().collect(), without));
    }
    Ok(CellFit { states, pins, leakage })
}

/// every value of one anchor predicted by a fit, against the anchor's own
pub fn judge(series: &CellSeries, fit: &CellFit, basis: &Basis, shift: f64, anchor: usize) -> Result<Vec<Miss>> {
    let prep = prepared(series, basis, shift);
    let corner = &series.corners[anchor];
    let r = series.reference;
    let mut misses = Vec::new();
    for ((key, tables), (fit_key, coefficients, _)) in series.states.iter().zip(&fit.states) {
        ensure!(key == fit_key, "{}: fit of {} against {}", series.cell, fit_key.label(), key.label());
        for (table, beta) in tables.iter().zip(coefficients) {
            let reference = &table.values[r];
            let at_reference = magnitude(&reference.iter().flatten().copied().collect::<Vec<_>>());
            let at_anchor = magnitude(&table.values[anchor].iter().flatten().copied().collect::<Vec<_>>());
            for (i, slew) in series.reference_slews.iter().enumerate() {
                for (j, load) in series.loads.iter().enumerate() {
                    let terms = basis.terms(corner.vdd, corner.temp, corner.k, normalised(*slew, prep.slew_span), normalised(*load, prep.load_span));
                    let z: f64 = terms.iter().zip(beta).map(|(t, b)| t * b).sum();
                    let predicted = unscaled(table.quantity.scale(), z, reference[i][j], corner.slews[i], *slew, corner.k, shift, at_reference);
                    let measured = table.values[anchor][i][j];
                    let kind = table.quantity.kind();
                    misses.push(Miss::at(&series.cell, format!("{} {}", key.label(), table.quantity.name()), kind, corner, corner.slews[i], *load, measured, predicted, at_anchor));
                }
            }
        }
    }

    let scalar_terms = basis.scalar_terms(corner.vdd, corner.temp);
    let dot = |beta: &[f64]| -> f64 { scalar_terms.iter().zip(beta).map(|(t, b)| t * b).sum() };
    for ((name, rising, values), (_, _, beta)) in series.pins.iter().zip(&fit.pins) {
        let predicted = values[r] * dot(beta).exp();
        let measured = values[anchor];
        misses.push(Miss::at(&series.cell, format!("{name} {}_capacitance", if *rising { "rise" } else { "fall" }), Kind::Capacitance, corner, f64::NAN, f64::NAN, measured, predicted, 0.0));
    }
    for ((label, values), (_, beta, _)) in series.leakage.iter().zip(&fit.leakage) {
        let (Some(reference), Some(measured)) = (values[r], values[anchor]) else {
            continue;
        };
        let predicted = reference * dot(beta).exp();
        misses.push(Miss::at(&series.cell, format!("leakage_power when {label}"), Kind::Leakage, corner, f64::NAN, f64::NAN, measured, predicted, 0.0));
    }
    Ok(misses)
}

/// every anchor but the reference left out in turn, each judged by the fit on the others
pub fn leave_one_out(series: &CellSeries, basis: &Basis, shift: f64) -> Result<Vec<Miss>> {
    let mut misses = Vec::new();
    for anchor in 0..series.corners.len() {
        if anchor == series.reference {
            continue;
        }
        let fit = fit_cell(series, basis, shift, Some(anchor))?;
        misses.extend(judge(series, &fit, basis, shift, anchor)?);
    }
    Ok(misses)
}

// the per-entry interpolant of the planning probe, the study's yardstick

/// A natural spline in 1/V through the supplies at each anchor temperature, then a natural
/// spline in T through the temperatures, at any supply and temperature. Anchors in `skip` and
/// values that are not finite take no part.
pub fn interpolate(corners: &[(f64, f64)], values: &[f64], skip: Option<usize>, vdd: f64, temp: f64) -> Result<f64> {
    let columns = columns_at(corners, values, skip, vdd)?;
    let (xs, ys): (Vec<f64>, Vec<f64>) = columns.into_iter().unzip();
    crate::interp::natural_spline(&xs, &ys, temp)
}

/// each temperature of the corners, rising, with the spline in 1/V through its supplies at `vdd`
fn columns_at(corners: &[(f64, f64)], values: &[f64], skip: Option<usize>, vdd: f64) -> Result<Vec<(f64, f64)>> {
    let mut temperatures: Vec<f64> = corners.iter().map(|c| c.1).collect();
    temperatures.sort_by(f64::total_cmp);
    temperatures.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
    ensure!(temperatures.len() >= 3, "the interpolation needs three or more temperatures, the corners have {}", temperatures.len());
    let mut columns = Vec::new();
    for anchor_temp in temperatures {
        let mut points: Vec<(f64, f64)> = corners
            .iter()
            .enumerate()
            .filter(|(a, c)| (c.1 - anchor_temp).abs() < 1e-9 && Some(*a) != skip && values[*a].is_finite())
            .map(|(a, c)| (1.0 / c.0, values[a]))
            .collect();
        points.sort_by(|x, y| x.0.total_cmp(&y.0));
        let (xs, ys): (Vec<f64>, Vec<f64>) = points.into_iter().unzip();
        columns.push((anchor_temp, crate::interp::natural_spline(&xs, &ys, 1.0 / vdd)?));
    }
    Ok(columns)
}

/// Leakage's own interpolation: a natural spline in 1/V through the supplies at each leakage
/// temperature, then a natural spline in 1/T, T in kelvin, through the temperatures. Anchors in
/// `skip` and values that are not finite take no part.
pub fn interpolate_leakage(corners: &[(f64, f64)], values: &[f64], skip: Option<usize>, vdd: f64, temp: f64) -> Result<f64> {
    let mut points: Vec<(f64, f64)> = columns_at(corners, values, skip, vdd)?.into_iter().map(|(t, value)| (1.0 / (t + KELVIN), value)).collect();
    points.sort_by(|x, y| x.0.total_cmp(&y.0));
    let (xs, ys): (Vec<f64>, Vec<f64>) = points.into_iter().unzip();
    crate::interp::natural_spline(&xs, &ys, 1.0 / (temp + KELVIN))
}

pub const KELVIN: f64 = 273.15;

/// the planning probe's per-entry interpolant at a left-out anchor, from the others
pub fn yardstick(corners: &[AnchorCorner], values: &[f64], left_out: usize) -> Result<f64> {
    let points: Vec<(f64, f64)> = corners.iter().map(|c| (c.vdd, c.temp)).collect();
    interpolate(&points, values, Some(left_out), corners[left_out].vdd, corners[left_out].temp)
}

/// the yardstick's leave-one-anchor-out error at every entry of the timing tables, and of pins and leakage
pub fn yardstick_leave_one_out(series: &CellSeries, shift: f64) -> Result<Vec<Miss>> {
    let r = series.reference;
    let mut misses = Vec::new();
    for anchor in 0..series.corners.len() {
        if anchor == r {
            continue;
        }
        let corner = &series.corners[anchor];
        for (key, tables) in &series.states {
            for table in tables {
                let scale = table.quantity.scale();
                let reference = &table.values[r];
                let at_reference = magnitude(&reference.iter().flatten().copied().collect::<Vec<_>>());
                let at_anchor = magnitude(&table.values[anchor].iter().flatten().copied().collect::<Vec<_>>());
                for (i, slew) in series.reference_slews.iter().enumerate() {
                    for (j, load) in series.loads.iter().enumerate() {
                        let z: Vec<f64> = series
                            .corners
                            .iter()
                            .enumerate()
                            .map(|(a, c)| scaled(scale, table.values[a][i][j], reference[i][j], c.slews[i], *slew, c.k, shift, at_reference))
                            .collect::<Result<_>>()?;
                        let predicted = unscaled(scale, yardstick(&series.corners, &z, anchor)?, reference[i][j], corner.slews[i], *slew, corner.k, shift, at_reference);
                        let measured = table.values[anchor][i][j];
                        let kind = table.quantity.kind();
                        misses.push(Miss::at(&series.cell, format!("{} {}", key.label(), table.quantity.name()), kind, corner, corner.slews[i], *load, measured, predicted, at_anchor));
                    }
                }
            }
        }
        for (name, rising, values) in &series.pins {
            let z: Vec<f64> = values.iter().map(|v| (v / values[r]).ln()).collect();
            let predicted = values[r] * yardstick(&series.corners, &z, anchor)?.exp();
            misses.push(Miss::at(&series.cell, format!("{name} {}_capacitance", if *rising { "rise" } else { "fall" }), Kind::Capacitance, corner, f64::NAN, f64::NAN, values[anchor], predicted, 0.0));
        }
    }
    Ok(misses)
}

// summaries

/// the worst, the misses and the median relative error of one group of predictions
#[derive(Clone, Debug)]
pub struct Summary {
    pub count: usize,
    pub over: usize,
    pub worst: Option<Miss>,
    pub median_relative: f64,
}

pub fn summarise<'a>(misses: impl Iterator<Item = &'a Miss>) -> Summary {
    let mut count = 0;
    let mut over = 0;
    let mut worst: Option<&Miss> = None;
    let mut relative = Vec::new();
    for miss in misses {
        count += 1;
        if miss.ratio > 1.0 {
            over += 1;
        }
        if worst.is_none_or(|w| miss.ratio > w.ratio) {
            worst = Some(miss);
        }
        relative.push(miss.relative());
    }
    let median_relative = crate::study::median(&relative).unwrap_or(f64::NAN);
    Summary { count, over, worst: worst.cloned(), median_relative }
}

/// the region of an anchor for the study: interior anchors score, end supplies are reported apart
pub fn interior(miss: &Miss) -> bool {
    miss.vdd >= INTERIOR_SUPPLIES.0 - 1e-9 && miss.vdd <= INTERIOR_SUPPLIES.1 + 1e-9
}

/// the worst error over the share of each interior anchor, largest first
pub fn anchors_over(misses: &[Miss]) -> Vec<(String, f64, f64, f64)> {
    let mut worst: BTreeMap<String, (f64, f64, f64)> = BTreeMap::new();
    for miss in misses.iter().filter(|m| interior(m)) {
        let slot = worst.entry(miss.corner.clone()).or_insert((miss.vdd, miss.temp, 0.0));
        slot.2 = slot.2.max(miss.ratio);
    }
    let mut list: Vec<(String, f64, f64, f64)> = worst.into_iter().filter(|(_, v)| v.2 > 1.0).map(|(c, v)| (c, v.0, v.1, v.2)).collect();
    list.sort_by(|a, b| b.3.total_cmp(&a.3));
    list
}

/// groups readings per cell in anchor order
pub fn by_cell(readings: &[AnchorCell]) -> Vec<Vec<&AnchorCell>> {
    let mut groups: BTreeMap<&str, Vec<&AnchorCell>> = BTreeMap::new();
    for reading in readings {
        groups.entry(&reading.cell).or_default().push(reading);
    }
    groups.into_values().collect()
}


#[cfg(test)]
pub(crate) mod synthetic {
    use super::*;
    use crate::anchors::{AnchorCell, AnchorLeakage, AnchorState, LeakageAnchor};
    use crate::logic::Sense;
    use crate::tables::InputPin;

    pub const SUPPLIES: [f64; 8] = [0.35, 0.40, 0.45, 0.50, 0.55, 0.625, 0.70, 0.90];
    pub const TEMPERATURES: [f64; 5] = [-40.0, -10.0, 25.0, 75.0, 125.0];
    pub const SLEWS: [f64; 6] = [5.0, 20.0, 80.0, 160.0, 320.0, 1280.0];
    pub const LOADS: [f64; 5] = [0.36, 1.44, 5.76, 11.52, 23.04];
    pub const SHIFT: f64 = 0.625;

    pub fn slew_factor(vdd: f64, temp: f64) -> f64 {
        (0.9 * (REFERENCE_VDD / vdd - 1.0) + 0.1 * (temp - REFERENCE_TEMP) / 100.0).exp()
    }

    /// three shapes in supply and temperature, each carried exactly by the interpolation, and terms
    /// linear in ln s and ln c, which the coefficient splines carry exactly
    pub fn scaling(vdd: f64, temp: f64, slew: f64, load: f64) -> f64 {
        let y = 1.0 / vdd - 1.0 / REFERENCE_VDD;
        let w = (temp - REFERENCE_TEMP) / 100.0;
        let sigma = normalised(slew, [SLEWS[0], SLEWS[5]]);
        let lambda = normalised(load, [LOADS[0], LOADS[4]]);
        0.8 * y * (1.0 + 0.1 * sigma - 0.05 * lambda) + 0.3 * w * (1.0 + 0.2 * sigma) + 0.15 * w * y * lambda
    }

    pub fn reference_time(slew: f64, load: f64) -> f64 {
        4.0 + 2.0 * slew.sqrt() + 3.1 * load
    }

    pub fn entry(vdd: f64, temp: f64, slew: f64, load: f64) -> Entry {
        let z = scaling(vdd, temp, slew, load);
        let k = slew_factor(vdd, temp);
        let corner_slew = crate::grid::scale(&[slew], k)[0];
        let energy_reference = 0.03 - 0.00004 * slew + 0.002 * load;
        Entry {
            delay_rise: reference_time(slew, load) * k * z.exp() - SHIFT * corner_slew,
            delay_fall: 0.9 * reference_time(slew, load) * k * (1.1 * z).exp() - SHIFT * corner_slew,
            slew_rise: (6.0 + 0.5 * slew + 9.0 * load) * (1.3 * z).exp(),
            slew_fall: 1.1 * (6.0 + 0.5 * slew + 9.0 * load) * (1.3 * z).exp(),
            energy_rise: energy_reference + 0.01 * z,
            energy_fall: -0.5 * energy_reference - 0.004 * z,
            pin_rise: 0.5,
            pin_fall: 0.6,
        }
    }

    /// straight in 1/V and in 1/T, which leakage's splines give back exactly
    pub fn leakage_at(vdd: f64, temp: f64, scale: f64) -> f64 {
        let arrhenius = 1.0 / (temp + KELVIN) - 1.0 / (REFERENCE_TEMP + KELVIN);
        scale * (-0.8 * (1.0 / vdd - 1.0 / REFERENCE_VDD) - 4000.0 * arrhenius).exp()
    }

    pub const LEAKAGE_TEMPERATURES: [f64; 6] = [-40.0, -25.0, -10.0, 25.0, 75.0, 125.0];

    fn leakage_states(vdd: f64, temp: f64) -> Vec<AnchorLeakage> {
        let cold = temp < -30.0 && (vdd - 0.45).abs() < 1e-9;
        vec![
            AnchorLeakage { inputs: vec![("A".into(), false)], value: Some(leakage_at(vdd, temp, 12.0)), unconfirmed: None },
            AnchorLeakage {
                inputs: vec![("A".into(), true)],
                value: if cold { None } else { Some(leakage_at(vdd, temp, 30.0)) },
                unconfirmed: if cold { Some("second solution disagrees".into()) } else { None },
            },
        ]
    }

    /// the same cell at every leakage corner, supplies outer
    pub fn leakage_readings() -> Vec<LeakageAnchor> {
        let mut list = Vec::new();
        for vdd in SUPPLIES {
            for temp in LEAKAGE_TEMPERATURES {
                list.push(LeakageAnchor { cell: "INVx1_ASAP7_75t_R".to_string(), corner: format!("c{vdd}_{temp}"), vdd, temp, leakage: leakage_states(vdd, temp) });
            }
        }
        list
    }

    pub fn readings(perturb: &dyn Fn(f64, f64, &mut Entry)) -> Vec<AnchorCell> {
        let mut list = Vec::new();
        for vdd in SUPPLIES {
            for temp in TEMPERATURES {
                let k = slew_factor(vdd, temp);
                let entries = SLEWS
                    .iter()
                    .map(|s| {
                        LOADS
                            .iter()
                            .map(|c| {
                                let mut e = entry(vdd, temp, *s, *c);
                                perturb(vdd, temp, &mut e);
                                e
                            })
                            .collect()
                    })
                    .collect();
                list.push(AnchorCell {
                    cell: "INVx1_ASAP7_75t_R".to_string(),
                    corner: format!("c{vdd}_{temp}"),
                    vdd,
                    temp,
                    k,
                    reference_slews: SLEWS.to_vec(),
                    slews: crate::grid::scale(&SLEWS, k),
                    loads: LOADS.to_vec(),
                    states: vec![AnchorState { input: "A".into(), output: "Y".into(), side: vec![], sense: Sense::NegativeUnate, entries }],
                    pins: vec![InputPin { name: "A".into(), rise_capacitance: 0.5 * (0.2 * scaling(vdd, temp, 20.0, 0.36)).exp(), fall_capacitance: 0.6 * (0.1 * scaling(vdd, temp, 20.0, 0.36)).exp() }],
                    leakage: leakage_states(vdd, temp),
                });
            }
        }
        list
    }
}

#[cfg(test)]
mod tests {
    use super::synthetic::*;
    use super::*;

    fn basis() -> Basis {
        Basis { supply: "spline".to_string(), supply_knots: vec![0.35, 0.40, 0.45, 0.55, 0.70, 0.90], supply_degree: 0, temperature_degree: 2, table_degree: 2, slew_factor: false, scalar_degree: 3 }
    }

    #[test]
    fn every_term_vanishes_at_the_reference() {
        for candidate in [basis(), Basis { supply: "polynomial".into(), supply_knots: vec![], supply_degree: 4, temperature_degree: 2, table_degree: 3, slew_factor: true, scalar_degree: 2 }] {
            assert!(candidate.terms(REFERENCE_VDD, REFERENCE_TEMP, 1.0, 0.3, -0.7).iter().all(|t| t.abs() < 1e-12));
            assert_eq!(candidate.terms(0.5, 0.0, 1.7, 0.1, 0.2).len(), candidate.count());
        }
        assert_eq!(basis().corner_count(), 5 * 3 + 2);
        assert_eq!(basis().count(), 17 * 6);
    }

    #[test]
    fn spline_terms_run_straight_beyond_the_end_knots() {
        let knots = [1.0, 1.5, 2.2, 2.9];
        let at = |x: f64| natural_spline_terms(&knots, x);
        for x in [3.0, 3.5, 4.0] {
            let (a, b, c) = (at(x), at(x + 0.5), at(x + 1.0));
            for t in 0..a.len() {
                assert!((c[t] - 2.0 * b[t] + a[t]).abs() < 1e-9, "term {t} bends beyond the last knot");
            }
        }
    }

    #[test]
    fn every_value_of_the_synthetic_arc_differs() {
        let mut seen: Vec<f64> = Vec::new();
        for s in SLEWS {
            for c in LOADS {
                let value = entry(0.80, 100.0, s, c).delay_rise;
                assert!(seen.iter().all(|v| (v - value).abs() > 1e-9));
                seen.push(value);
            }
        }
    }

    #[test]
    fn leaving_out_a_planted_anchor_finds_exactly_its_error() {
        // the anchor at 0.50 V, 25 C reads 10 % slow on every delay
        let planted = |vdd: f64, temp: f64, e: &mut Entry| {
            if (vdd - 0.50).abs() < 1e-9 && (temp - 25.0).abs() < 1e-9 {
                e.delay_rise *= 1.10;
            }
        };
        let list = readings(&planted);
        let refs: Vec<&AnchorCell> = list.iter().collect();
        let series = series(&refs).unwrap();
        let anchor = series.corners.iter().position(|c| (c.vdd - 0.50).abs() < 1e-9 && (c.temp - 25.0).abs() < 1e-9).unwrap();
        let fit = fit_cell(&series, &basis(), SHIFT, Some(anchor)).unwrap();
        let misses = judge(&series, &fit, &basis(), SHIFT, anchor).unwrap();
        for miss in misses.iter().filter(|m| m.table.ends_with("cell_rise")) {
            let truth = miss.measured / 1.10;
            assert!((miss.predicted - truth).abs() <= 1e-6 * truth.abs().max(1.0), "{miss:?}");
        }
        let worst = misses.iter().filter(|m| m.table.ends_with("cell_rise")).map(|m| m.ratio).fold(0.0, f64::max);
        let known = 0.10 / (SHARE_RELATIVE * 1.10);
        assert!((worst - known).abs() < 1e-6, "{worst} against {known}");
    }

    #[test]
    fn an_unconfirmed_leakage_anchor_is_left_out_and_named() {
        let list = readings(&|_, _, _| {});
        let refs: Vec<&AnchorCell> = list.iter().collect();
        let series = series(&refs).unwrap();
        let fit = fit_cell(&series, &basis(), SHIFT, None).unwrap();
        assert_eq!(fit.leakage[1].2, vec!["c0.45_-40".to_string()]);
    }

    #[test]
    fn leakage_splines_are_exact_on_lines_in_one_over_v_and_one_over_t() {
        // a cross term, so that no two corners of the table agree
        let f = |vdd: f64, temp: f64| {
            let t = 1000.0 / (temp + KELVIN);
            0.7 / vdd - 2.0 * t + 0.4 * t / vdd
        };
        let mut corners = Vec::new();
        for vdd in SUPPLIES {
            for temp in synthetic::LEAKAGE_TEMPERATURES {
                corners.push((vdd, temp));
            }
        }
        let values: Vec<f64> = corners.iter().map(|&(v, t)| f(v, t)).collect();
        // off the grid in both axes, and in the last interval of both
        for (vdd, temp) in [(0.6, 50.0), (0.80, 100.0), (0.375, -25.0)] {
            let got = interpolate_leakage(&corners, &values, None, vdd, temp).unwrap();
            assert!((got - f(vdd, temp)).abs() < 1e-9, "{vdd} V, {temp} C: {got} against {}", f(vdd, temp));
        }
        let left_out = corners.iter().position(|&(v, t)| v == 0.50 && t == 75.0).unwrap();
        let got = interpolate_leakage(&corners, &values, Some(left_out), 0.50, 75.0).unwrap();
        assert!((got - f(0.50, 75.0)).abs() < 1e-9);

        // a parabola in T is not what it carries: two temperatures are refused
        let two: Vec<(f64, f64)> = corners.iter().copied().filter(|c| c.1 == -40.0 || c.1 == 125.0).collect();
        assert!(interpolate_leakage(&two, &vec![0.0; two.len()], None, 0.5, 25.0).is_err());
    }

    #[test]
    fn leakage_corners_without_the_reference_or_a_state_are_refused() {
        let list = readings(&|_, _, _| {});
        let series = super::series(&list.iter().collect::<Vec<_>>()).unwrap();
        let leakage = synthetic::leakage_readings();
        let mut whole = series.clone();
        attach_leakage(&mut whole, &leakage.iter().collect::<Vec<_>>()).unwrap();
        assert_eq!(whole.leakage_corners.len(), 48);
        assert!(whole.leakage_states[1].1.iter().filter(|v| v.is_none()).count() == 1);

        let without_reference: Vec<&LeakageAnchor> = leakage.iter().filter(|r| !(r.vdd == REFERENCE_VDD && r.temp == REFERENCE_TEMP)).collect();
        assert!(attach_leakage(&mut series.clone(), &without_reference).is_err());
        let mut short = leakage.clone();
        short[3].leakage.pop();
        assert!(attach_leakage(&mut series.clone(), &short.iter().collect::<Vec<_>>()).is_err());
        let mut both = leakage.clone();
        both[5].leakage[0].unconfirmed = Some("garbled".into());
        assert!(attach_leakage(&mut series.clone(), &both.iter().collect::<Vec<_>>()).is_err());
        assert!(attach_leakage(&mut series.clone(), &[]).is_err());
    }

    #[test]
    fn the_reference_corner_cannot_be_left_out() {
        let list = readings(&|_, _, _| {});
        let refs: Vec<&AnchorCell> = list.iter().collect();
        let series = series(&refs).unwrap();
        assert!(fit_cell(&series, &basis(), SHIFT, Some(series.reference)).is_err());
    }

    #[test]
    fn a_crossing_before_the_ramp_starts_is_refused() {
        assert!(scaled(Scale::ShiftedLog, -30.0, 10.0, 40.0, 40.0, 1.0, SHIFT, 0.0).is_err());
        assert!(scaled(Scale::ShiftedLog, -20.0, 10.0, 40.0, 40.0, 1.0, SHIFT, 0.0).is_ok());
        assert!(scaled(Scale::Log, 0.0, 1.0, 0.0, 0.0, 1.0, SHIFT, 0.0).is_err());
        assert!(scaled(Scale::Linear, 1.0, 1.0, 0.0, 0.0, 1.0, SHIFT, 0.0).is_err());
    }

    #[test]
    fn share_changes_over_at_forty_picoseconds() {
        assert!((share(Kind::Delay, 39.0, 0.0) - 1.20).abs() < 1e-12);
        assert!((share(Kind::Delay, -41.0, 0.0) - 1.23).abs() < 1e-12);
        assert!((share(Kind::Energy, 0.001, 0.1) - 0.003).abs() < 1e-12);
        assert!((share(Kind::Leakage, 0.1, 0.0) - 0.02).abs() < 1e-12);
        assert!((share(Kind::Capacitance, 0.5, 0.0) - 0.015).abs() < 1e-12);
    }

    fn miss(ratio: f64, vdd: f64, corner: &str) -> Miss {
        Miss { cell: "c".into(), table: "t".into(), kind: Kind::Delay, corner: corner.into(), vdd, temp: 25.0, slew: 1.0, load: 1.0, measured: 100.0, predicted: 100.0 + 3.0 * ratio, ratio }
    }

    #[test]
    fn the_worst_is_found_in_either_order() {
        for pair in [[miss(0.5, 0.5, "a"), miss(1.5, 0.5, "b")], [miss(1.5, 0.5, "b"), miss(0.5, 0.5, "a")]] {
            let summary = summarise(pair.iter());
            assert_eq!(summary.worst.unwrap().corner, "b");
            assert_eq!(summary.over, 1);
        }
        // just past the share is a miss, at it is not
        assert_eq!(summarise([miss(1.0, 0.5, "a")].iter()).over, 0);
        assert_eq!(summarise([miss(1.0001, 0.5, "a")].iter()).over, 1);
        // an end supply is never an interior anchor past the share
        assert!(anchors_over(&[miss(4.0, 0.35, "end"), miss(1.2, 0.45, "inner")]).iter().all(|a| a.0 == "inner"));
        assert!(interior(&miss(0.0, 0.40, "x")) && interior(&miss(0.0, 0.70, "x")));
        assert!(!interior(&miss(0.0, 0.39, "x")) && !interior(&miss(0.0, 0.71, "x")));
    }

    #[test]
    fn the_yardstick_is_exact_on_a_line_in_one_over_v() {
        let corners: Vec<AnchorCorner> = SUPPLIES
            .iter()
            .flat_map(|v| TEMPERATURES.iter().map(move |t| AnchorCorner { name: format!("{v}/{t}"), vdd: *v, temp: *t, k: 1.0, slews: vec![] }))
            .collect();
        let values: Vec<f64> = corners.iter().map(|c| 2.0 / c.vdd + 0.01 * c.temp - 3e-5 * c.temp * c.temp).collect();
        for left_out in [3, 10, 20] {
            let got = yardstick(&corners, &values, left_out).unwrap();
            assert!((got - values[left_out]).abs() < 1e-9);
        }
    }

}
