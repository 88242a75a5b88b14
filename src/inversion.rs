use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, bail, ensure};

use crate::characterise::{self, Setup};
use crate::fit::{CellSeries, Miss, Quantity, StateKey};
use crate::kit::{Corner, Flavour, Process};
use crate::shape::{ArcModel, CellModel, Model};
use crate::tables::Table;

/// the ends of the sign-off range, C
pub const COLD: f64 = -40.0;
pub const HOT: f64 = 125.0;

/// the PPA protocol's input edge and load
pub const EDGE_PS: f64 = 40.0;
pub const LOAD_FF: f64 = 2.5;

/// supply steps of the model's sweep and of the direct sweep, V
pub const MODEL_STEP: f64 = 0.005;
pub const DIRECT_STEP: f64 = 0.010;

/// the supplies of a sweep from `low` to `high` in whole steps, ends included
pub fn sweep(low: f64, high: f64, step: f64) -> Vec<f64> {
    let first = (low / step - 1e-6).ceil() as i64;
    let last = (high / step + 1e-6).floor() as i64;
    (first..=last).map(|n| (n as f64 * step * 1e6).round() / 1e6).collect()
}

fn check_samples(supplies: &[f64], values: &[f64]) -> Result<()> {
    ensure!(supplies.len() >= 2 && supplies.len() == values.len(), "{} supplies for {} values", supplies.len(), values.len());
    ensure!(supplies.windows(2).all(|pair| pair[1] > pair[0]), "supplies do not rise");
    ensure!(values.iter().chain(supplies).all(|v| v.is_finite()), "a sample is not a finite number");
    Ok(())
}

/// Every supply where the difference (hot less cold) changes sign, by linear interpolation
/// between the two samples on either side, lowest first.
pub fn crossings(supplies: &[f64], difference: &[f64]) -> Result<Vec<f64>> {
    check_samples(supplies, difference)?;
    let mut found = Vec::new();
    for i in 0..supplies.len() - 1 {
        let (a, b) = (difference[i], difference[i + 1]);
        if a == 0.0 {
            found.push(supplies[i]);
        } else if a * b < 0.0 {
            found.push(supplies[i] + (supplies[i + 1] - supplies[i]) * a / (a - b));
        }
    }
    if difference.last() == Some(&0.0) {
        found.push(*supplies.last().unwrap_or(&f64::NAN));
    }
    Ok(found)
}

/// The supplies around `crossing` where the difference lies within its allowance, so where
/// its sign is not decided, with each end interpolated. An end that reaches the sweep's end
/// is that end, and the flag says so.
pub fn interval(supplies: &[f64], difference: &[f64], allowance: &[f64], crossing: f64) -> Result<(f64, f64, bool)> {
    check_samples(supplies, difference)?;
    check_samples(supplies, allowance)?;
    let last = supplies.len() - 1;
    ensure!(crossing >= supplies[0] && crossing <= supplies[last], "crossing {crossing} V lies outside the sweep");
    ensure!(allowance.iter().all(|u| *u >= 0.0), "a negative allowance");
    let margin: Vec<f64> = difference.iter().zip(allowance).map(|(d, u)| d.abs() - u).collect();

    // the crossing itself, with its allowance between the samples on either side
    let above = supplies.partition_point(|&v| v < crossing).min(last);
    let below = above.saturating_sub(1);
    let share = if supplies[above] > supplies[below] { (crossing - supplies[below]) / (supplies[above] - supplies[below]) } else { 0.0 };
    let at_crossing = (crossing, -(allowance[below] + share * (allowance[above] - allowance[below])));
    let edge = |from: (f64, f64), to: (f64, f64)| from.0 + (to.0 - from.0) * from.1 / (from.1 - to.1);

    let mut open = false;
    let mut low = None;
    let mut previous = at_crossing;
    for i in (0..supplies.len()).filter(|&i| supplies[i] < crossing).rev() {
        if margin[i] > 0.0 {
            low = Some(edge(previous, (supplies[i], margin[i])));
            break;
        }
        previous = (supplies[i], margin[i]);
    }
    let low = low.unwrap_or_else(|| {
        open = true;
        supplies[0]
    });
    let mut high = None;
    let mut previous = at_crossing;
    for i in (0..supplies.len()).filter(|&i| supplies[i] > crossing) {
        if margin[i] > 0.0 {
            high = Some(edge(previous, (supplies[i], margin[i])));
            break;
        }
        previous = (supplies[i], margin[i]);
    }
    let high = high.unwrap_or_else(|| {
        open = true;
        supplies[last]
    });
    Ok((low, high, open))
}

/// one delay table of one arc state, at the PPA edge and load across the supplies
#[derive(Clone, Debug)]
pub struct ArcInversion {
    pub cell: String,
    pub arc: String,
    pub table: &'static str,
    pub class: (String, usize),
    /// supplies of the model's sweep where the hot delay lies below the cold one
    pub inverted: Vec<f64>,
    pub point: Option<f64>,
    /// the interval and whether it reached an end of the sweep
    pub interval: Option<(f64, f64, bool)>,
    /// worst error of the difference when one anchor is left out, over the mean delay
    pub error: f64,
    pub error_at: String,
}

/// sub-grid positions on either side of a value, the end interval outside the sub-grid
fn bracket(axis: &[f64], value: f64) -> [usize; 2] {
    let upper = axis.partition_point(|&v| v < value).clamp(1, axis.len() - 1);
    [upper - 1, upper]
}

/// The worst error of the hot less the cold delay over their mean, when each anchor at that
/// supply is left out in turn, at the sub-grid entries around the PPA point at both temperatures.
pub fn difference_error(series: &CellSeries, misses: &[&Miss], table: &str, vdd: f64, k: &dyn Fn(f64, f64) -> Result<f64>) -> Result<f64> {
    let corner_at = |temp: f64| {
        series
            .corners
            .iter()
            .find(|c| (c.vdd - vdd).abs() < 1e-9 && (c.temp - temp).abs() < 1e-9)
            .with_context(|| format!("{}: no anchor at {vdd} V, {temp} C", series.cell))
    };
    let (cold, hot) = (corner_at(COLD)?, corner_at(HOT)?);
    let read = |corner: &crate::fit::AnchorCorner, i: usize, j: usize| -> Result<(f64, f64)> {
        let miss = misses
            .iter()
            .find(|m| m.corner == corner.name && m.table == table && m.slew == corner.slews[i] && m.load == series.loads[j])
            .with_context(|| format!("{} {table}: no leave-one-anchor-out value at {} entry {i}, {j}", series.cell, corner.name))?;
        Ok((miss.measured, miss.predicted))
    };
    let mut slews: Vec<usize> = Vec::new();
    for temp in [COLD, HOT] {
        slews.extend(bracket(&series.reference_slews, EDGE_PS / k(vdd, temp)?));
    }
    slews.sort();
    slews.dedup();
    let mut worst: f64 = 0.0;
    for &i in &slews {
        for j in bracket(&series.loads, LOAD_FF) {
            let (cold_measured, cold_predicted) = read(cold, i, j)?;
            let (hot_measured, hot_predicted) = read(hot, i, j)?;
            let error = (hot_predicted - hot_measured) - (cold_predicted - cold_measured);
            let mean = 0.5 * (hot_measured + cold_measured);
            ensure!(mean.abs() > 0.0, "{} {table}: mean delay of zero at {vdd} V", series.cell);
            worst = worst.max(error.abs() / mean.abs());
        }
    }
    Ok(worst)
}

/// one delay table at the PPA point, both temperatures, across the model's sweep
pub fn model_curves(model: &Model, cell: &CellModel, arc: &ArcModel, quantity: Quantity, reference: &Table, supplies: &[f64], k: &dyn Fn(f64, f64) -> Result<f64>) -> Result<(Vec<f64>, Vec<f64>)> {
    let mut cold = Vec::new();
    let mut hot = Vec::new();
    for &vdd in supplies {
        cold.push(model.predict_point(cell, arc, quantity, vdd, COLD, k(vdd, COLD)?, reference, EDGE_PS, LOAD_FF)?);
        hot.push(model.predict_point(cell, arc, quantity, vdd, HOT, k(vdd, HOT)?, reference, EDGE_PS, LOAD_FF)?);
    }
    Ok((cold, hot))
}

/// The inversion of one delay table: where the hot delay lies below the cold one, the
/// highest crossing, and its interval from the leave-one-anchor-out error of the difference
/// at the interior anchor supplies on either side of it.
pub fn arc_inversion(
    model: &Model,
    series: &CellSeries,
    key: &StateKey,
    quantity: Quantity,
    class: (String, usize),
    reference: &Table,
    misses: &[&Miss],
    interior: (f64, f64),
    k: &dyn Fn(f64, f64) -> Result<f64>,
) -> Result<ArcInversion> {
    let cell = model.cell(&series.cell)?;
    let arc = cell.arc(key)?;
    let supplies_of_anchors: Vec<f64> = {
        let mut list: Vec<f64> = model.anchors.iter().map(|a| a[0]).collect();
        list.sort_by(f64::total_cmp);
        list.dedup();
        list
    };
    let (low, high) = (supplies_of_anchors[0], *supplies_of_anchors.last().context("no anchor")?);
    let supplies = sweep(low, high, MODEL_STEP);
    let (cold, hot) = model_curves(model, cell, arc, quantity, reference, &supplies, k)?;
    let difference: Vec<f64> = hot.iter().zip(&cold).map(|(h, c)| h - c).collect();
    let inverted = supplies.iter().zip(&difference).filter(|(_, d)| **d < 0.0).map(|(v, _)| *v).collect();
    let table = format!("{} {}", key.label(), quantity.name());
    let mut result = ArcInversion {
        cell: series.cell.clone(),
        arc: key.label(),
        table: quantity.name(),
        class,
        inverted,
        point: None,
        interval: None,
        error: f64::NAN,
        error_at: String::new(),
    };
    let Some(&point) = crossings(&supplies, &difference)?.last() else {
        return Ok(result);
    };
    result.point = Some(point);

    // the interior anchor supplies on either side of the crossing
    let below = supplies_of_anchors.iter().copied().filter(|&v| v <= point).last();
    let above = supplies_of_anchors.iter().copied().find(|&v| v >= point);
    let mut worst = (0.0, String::new());
    for vdd in [below, above].into_iter().flatten().filter(|v| *v >= interior.0 - 1e-9 && *v <= interior.1 + 1e-9) {
        let error = difference_error(series, misses, &table, vdd, k)?;
        if error > worst.0 || worst.1.is_empty() {
            worst = (error, format!("{vdd} V"));
        }
    }
    if worst.1.is_empty() {
        bail!("{} {table}: the crossing at {point:.3} V has no interior anchor supply beside it", series.cell);
    }
    let allowance: Vec<f64> = hot.iter().zip(&cold).map(|(h, c)| worst.0 * 0.5 * (h + c).abs()).collect();
    result.interval = Some(interval(&supplies, &difference, &allowance, point)?);
    result.error = worst.0;
    result.error_at = worst.1;
    Ok(result)
}

/// the supplies of a sweep, written as ranges of consecutive samples
pub fn ranges(supplies: &[f64], step: f64) -> String {
    if supplies.is_empty() {
        return "none".to_string();
    }
    let mut parts = Vec::new();
    let mut start = supplies[0];
    let mut last = supplies[0];
    for &v in &supplies[1..] {
        if v - last > 1.5 * step {
            parts.push((start, last));
            start = v;
        }
        last = v;
    }
    parts.push((start, last));
    parts.iter().map(|(a, b)| if a == b { format!("{a:.3}") } else { format!("{a:.3}-{b:.3}") }).collect::<Vec<_>>().join(" ")
}

pub fn csv(rows: &[ArcInversion]) -> String {
    let mut text = String::from("cell,arc,table,class,stack_depth,inverted_supplies_v,point_v,interval_low_v,interval_high_v,interval_open,difference_error,error_at\n");
    for row in rows {
        let number = |v: Option<f64>| v.map(|v| format!("{v:.4}")).unwrap_or_default();
        let (low, high, open) = match row.interval {
            Some((low, high, open)) => (Some(low), Some(high), open.to_string()),
            None => (None, None, String::new()),
        };
        let _ = writeln!(
            text,
            "{},\"{}\",{},{},{},{},{},{},{},{},{},{}",
            row.cell,
            row.arc,
            row.table,
            row.class.0,
            row.class.1,
            ranges(&row.inverted, MODEL_STEP),
            number(row.point),
            number(low),
            number(high),
            open,
            if row.error.is_finite() { format!("{:.5}", row.error) } else { String::new() },
            row.error_at
        );
    }
    text
}

/// the arc of each class whose point is the median, the lower of the two middle ones
pub fn class_medians(rows: &[ArcInversion]) -> Vec<(&ArcInversion, usize)> {
    let mut classes: BTreeMap<(String, usize), Vec<&ArcInversion>> = BTreeMap::new();
    for row in rows.iter().filter(|r| r.point.is_some()) {
        classes.entry(row.class.clone()).or_default().push(row);
    }
    let mut medians = Vec::new();
    for (_, mut members) in classes {
        members.sort_by(|a, b| a.point.unwrap_or(f64::NAN).total_cmp(&b.point.unwrap_or(f64::NAN)));
        let count = members.len();
        medians.push((members[(count - 1) / 2], count));
    }
    medians
}

/// INVx1's delays at the PPA point in ngspice, both temperatures, at each supply
#[derive(Clone, Debug, PartialEq)]
pub struct DirectPoint {
    pub vdd: f64,
    pub cold: [f64; 2],
    pub hot: [f64; 2],
}

/// ngspice runs of one single-input cell at the PPA edge and load, at every supply and both temperatures
pub fn direct_sweep(cell: &str, supplies: &[f64], runs: &Path, jobs: usize) -> Result<Vec<DirectPoint>> {
    let flavour = Flavour::of_cell(cell)?;
    let mut points = Vec::new();
    for &vdd in supplies {
        let mut at = [[0.0; 2]; 2];
        for (slot, temp) in at.iter_mut().zip([COLD, HOT]) {
            let setup = Setup::new(Corner::new(Process::TT, vdd, temp)?, flavour, runs, jobs)?;
            let prepared = characterise::prepare(&setup, cell)?;
            ensure!(prepared.arcs.len() == 1, "{cell}: the sweep needs a single-input cell, it has {} arc states", prepared.arcs.len());
            let levels = characterise::first_levels(&setup, &prepared)?;
            let entry = characterise::entries_at(&setup, &prepared, &levels, &[(0, EDGE_PS, LOAD_FF)])?;
            let entry = entry.first().context("no entry")?;
            *slot = [entry.delay_rise, entry.delay_fall];
        }
        points.push(DirectPoint { vdd, cold: at[0], hot: at[1] });
    }
    Ok(points)
}
