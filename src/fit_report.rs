use std::path::Path;
use std::process::Command;

use anyhow::{Context, Result, bail, ensure};
use rayon::prelude::*;

use crate::anchors::AnchorCell;
use crate::fit::{self, Basis, CellSeries, Kind, Miss, Quantity, StateKey};
use crate::shape::{self, Model, Ranks};
use crate::kit::{self, Flavour};
use crate::tables::{CellTables, Table, TimingArc};

/// the files whose last commit names a model: everything the fit reads
pub const SOURCES: [&str; 6] = ["src", "templates", "Cargo.toml", "Cargo.lock", "models/asap7_anchors.toml", "models/asap7_grid.toml"];

/// the shapes chosen by the study of the R anchors
pub fn chosen(flavour: Flavour) -> Result<Ranks> {
    match flavour {
        Flavour::R => Ok(Ranks { delay: 10, slew: 8, energy: 6, capacitance: 2, leakage: 8 }),
        other => bail!("no model form is chosen for flavour {} yet; the study of its anchors chooses one", other.name()),
    }
}

/// the shape ranks that the study compares, the same rank for every kind
pub fn shape_candidates() -> Vec<usize> {
    vec![2, 3, 4, 5, 6, 8, 10]
}

/// the bases that the study compares
pub fn candidates() -> Vec<Basis> {
    let spline = |knots: &[f64], table_degree: usize, slew_factor: bool| Basis {
        supply: "spline".to_string(),
        supply_knots: knots.to_vec(),
        supply_degree: 0,
        temperature_degree: 2,
        table_degree,
        slew_factor,
        scalar_degree: 3,
    };
    let polynomial = |degree: usize, table_degree: usize, slew_factor: bool| Basis {
        supply: "polynomial".to_string(),
        supply_knots: Vec::new(),
        supply_degree: degree,
        temperature_degree: 2,
        table_degree,
        slew_factor,
        scalar_degree: 3,
    };
    let mut list = Vec::new();
    for table_degree in [1, 2, 3] {
        for slew_factor in [false, true] {
            list.push(polynomial(3, table_degree, slew_factor));
            list.push(polynomial(5, table_degree, slew_factor));
            list.push(spline(&[0.35, 0.45, 0.55, 0.70, 0.90], table_degree, slew_factor));
            list.push(spline(&[0.35, 0.40, 0.45, 0.55, 0.70, 0.90], table_degree, slew_factor));
        }
    }
    list
}

/// the bases of pin capacitance and leakage that the study compares, each beside a timing basis
/// of one term whose tables it does not report
pub fn scalar_candidates() -> Vec<Basis> {
    (1..=4)
        .map(|scalar_degree| Basis {
            supply: "polynomial".to_string(),
            supply_knots: Vec::new(),
            supply_degree: 1,
            temperature_degree: 0,
            table_degree: 0,
            slew_factor: false,
            scalar_degree,
        })
        .collect()
}

pub const TIMING: [Kind; 3] = [Kind::Delay, Kind::Slew, Kind::Energy];
pub const SCALAR: [Kind; 2] = [Kind::Capacitance, Kind::Leakage];

/// the commit and date of the last change to the fit's sources, dirty when they are changed
pub fn provenance() -> Result<(String, String)> {
    let git = |args: &[&str]| -> Result<String> {
        let out = Command::new("git").args(args).output().context("running git")?;
        if !out.status.success() {
            bail!("git {} failed", args.join(" "));
        }
        Ok(String::from_utf8_lossy(&out.stdout).trim().to_string())
    };
    let mut log = vec!["log", "-1", "--format=%h %cs", "--abbrev=10", "--"];
    log.extend(SOURCES);
    let line = git(&log)?;
    let (commit, date) = line.split_once(' ').with_context(|| format!("git log gave '{line}'"))?;
    let mut status = vec!["status", "--porcelain", "--"];
    status.extend(SOURCES);
    let dirty = if git(&status)?.is_empty() { "" } else { "-dirty" };
    Ok((format!("{commit}{dirty}"), date.to_string()))
}

/// the command as run, without the program's path and the options that do not change the result
pub fn command_line(args: &[String]) -> String {
    let mut kept = vec!["shard".to_string()];
    let mut skip = false;
    for arg in args.iter().skip(1) {
        if skip {
            skip = false;
            continue;
        }
        if arg == "--jobs" || arg == "--runs" || arg == "--out" {
            skip = true;
            continue;
        }
        if arg.starts_with("--jobs=") || arg.starts_with("--runs=") || arg.starts_with("--out=") {
            continue;
        }
        kept.push(arg.clone());
    }
    kept.join(" ")
}

/// every cell's anchors arranged for fitting
pub fn all_series(readings: &[AnchorCell]) -> Result<Vec<CellSeries>> {
    fit::by_cell(readings).iter().map(|group| fit::series(group)).collect()
}

/// each cell's readings at the leakage corners, in the order they were run
pub fn attach_leakage(series: &mut [CellSeries], leakage: &[crate::anchors::LeakageAnchor]) -> Result<()> {
    for one in series {
        let own: Vec<&crate::anchors::LeakageAnchor> = leakage.iter().filter(|l| l.cell == one.cell).collect();
        fit::attach_leakage(one, &own)?;
    }
    Ok(())
}

/// fits every cell on every anchor into the model of the flavour
pub fn model(flavour: Flavour, series: &[CellSeries], ranks: &Ranks, shift: f64, command: String) -> Result<Model> {
    let (commit, date) = provenance()?;
    shape::model(flavour, series, ranks, shift, command, commit, date)
}

/// leave-one-anchor-out over every cell
pub fn leave_one_out(series: &[CellSeries], basis: &Basis, shift: f64) -> Result<Vec<Miss>> {
    let per_cell = series.par_iter().map(|one| fit::leave_one_out(one, basis, shift)).collect::<Result<Vec<_>>>()?;
    Ok(per_cell.into_iter().flatten().collect())
}

pub fn yardstick(series: &[CellSeries], shift: f64) -> Result<Vec<Miss>> {
    let per_cell = series.par_iter().map(|one| fit::yardstick_leave_one_out(one, shift)).collect::<Result<Vec<_>>>()?;
    Ok(per_cell.into_iter().flatten().collect())
}

fn ratio_cell(summary: &fit::Summary) -> String {
    match &summary.worst {
        Some(worst) => format!("{:.2} ({})", worst.ratio, summary.over),
        None => "-".to_string(),
    }
}

/// one study row per basis: the worst error over the share at interior and end anchors, with
/// the count past the share in parentheses, per quantity
pub fn study_row(label: &str, coefficients: &str, misses: &[Miss], kinds: &[Kind]) -> String {
    let mut cells = vec![label.to_string(), coefficients.to_string()];
    for &kind in kinds {
        let inner = fit::summarise(misses.iter().filter(|m| m.kind == kind && fit::interior(m)));
        let outer = fit::summarise(misses.iter().filter(|m| m.kind == kind && !fit::interior(m)));
        cells.push(ratio_cell(&inner));
        cells.push(ratio_cell(&outer));
    }
    format!("| {} |", cells.join(" | "))
}

pub fn study_header(kinds: &[Kind]) -> String {
    let mut head = vec!["basis".to_string(), "coefficients".to_string()];
    for &kind in kinds {
        head.push(format!("{} 0.40-0.70 V", kind.name()));
        head.push(format!("{} ends", kind.name()));
    }
    let rule: Vec<&str> = head.iter().map(|_| "---").collect();
    format!("| {} |\n|{}|\n", head.join(" | "), rule.join("|"))
}

fn describe(miss: &Miss) -> String {
    let place = if miss.slew.is_finite() { format!(", {:.1} ps, {} fF", miss.slew, kit::format_number(miss.load)) } else { String::new() };
    format!(
        "{} {} at {}{place}: {:.5} against {:.5} ({:+.2} %, {:.2} of the share)",
        miss.cell,
        miss.table,
        miss.corner,
        miss.predicted,
        miss.measured,
        100.0 * (miss.predicted - miss.measured) / miss.measured.abs().max(f64::MIN_POSITIVE),
        miss.ratio
    )
}

/// worst and median per quantity and region of one basis, with the interior anchors past the share
pub fn summary_text(misses: &[Miss]) -> String {
    let mut text = String::from("| quantity | anchors | values | past the share | median error | worst over the share | worst value |\n|---|---|---|---|---|---|---|\n");
    for kind in Kind::ALL {
        for (region, inner) in [("0.40 to 0.70 V", true), ("0.35 and 0.90 V", false)] {
            let summary = fit::summarise(misses.iter().filter(|m| m.kind == kind && fit::interior(m) == inner));
            let worst = summary.worst.as_ref().map(describe).unwrap_or_else(|| "-".to_string());
            text.push_str(&format!(
                "| {} | {region} | {} | {} | {:.3} % | {} | {worst} |\n",
                kind.name(),
                summary.count,
                summary.over,
                100.0 * summary.median_relative,
                summary.worst.as_ref().map(|w| format!("{:.2}", w.ratio)).unwrap_or_else(|| "-".to_string())
            ));
        }
    }
    let over = fit::anchors_over(misses);
    if over.is_empty() {
        text.push_str("\nEvery interior anchor is within the share.\n");
    } else {
        text.push_str("\nInterior anchors past the share (worst over the share):\n\n");
        for (corner, _, _, ratio) in over {
            text.push_str(&format!("- {corner}: {ratio:.2}\n"));
        }
    }
    text
}

pub fn csv(misses: &[Miss]) -> String {
    let mut text = String::from("cell,table,quantity,corner,vdd,temp,slew_ps,load_ff,measured,predicted,ratio\n");
    for m in misses {
        text.push_str(&format!(
            "{},\"{}\",{},{},{},{},{},{},{:.6e},{:.6e},{:.4}\n",
            m.cell,
            m.table,
            m.kind.name(),
            m.corner,
            kit::format_number(m.vdd),
            kit::format_number(m.temp),
            if m.slew.is_finite() { format!("{:.4}", m.slew) } else { String::new() },
            if m.load.is_finite() { kit::format_number(m.load) } else { String::new() },
            m.measured,
            m.predicted,
            m.ratio
        ));
    }
    text
}

// the full grid at anchors with direct tables

/// the timing group of one arc state in a direct library: its `when` group, or the default arc of
/// a pin with a single state
fn state_group<'a>(tables: &'a CellTables, key: &StateKey) -> Result<&'a TimingArc> {
    let label = |arc: &TimingArc| arc.side.as_ref().map(|side| crate::deck::side_label(side)).unwrap_or_else(|| "none".to_string());
    for output in tables.outputs.iter().filter(|o| o.name == key.output) {
        let groups: Vec<&TimingArc> = output.timing.iter().filter(|arc| arc.related_pin == key.input).collect();
        if let Some(group) = groups.iter().find(|arc| arc.side.is_some() && label(arc) == key.side) {
            return Ok(group);
        }
        if key.side == "none" && groups.len() == 1 {
            return Ok(groups[0]);
        }
    }
    bail!("{}: no timing group of {}", tables.cell, key.label())
}

fn table_of(arc: &TimingArc, quantity: Quantity) -> &Table {
    match quantity {
        Quantity::CellRise => &arc.cell_rise,
        Quantity::CellFall => &arc.cell_fall,
        Quantity::RiseTransition => &arc.rise_transition,
        Quantity::FallTransition => &arc.fall_transition,
        Quantity::RisePower => &arc.rise_power,
        Quantity::FallPower => &arc.fall_power,
    }
}

fn read_tables(path: &Path) -> Result<CellTables> {
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read the direct tables", path.display()))?;
    serde_json::from_str(&text).with_context(|| format!("{}: not a table file of shard lib --direct", path.display()))
}

/// one model table against the direct one, entry by entry; `on_sub_grid` tells a fitted entry
/// from one between sub-grid points
pub fn compare_tables(cell: &str, table: &str, corner: &str, vdd: f64, temp: f64, kind: Kind, predicted: &Table, direct: &Table, on_sub_grid: &dyn Fn(usize, usize) -> bool) -> Result<Vec<(bool, Miss)>> {
    ensure!(
        predicted.index_1.len() == direct.index_1.len() && predicted.index_2.len() == direct.index_2.len(),
        "{cell} {table} at {corner}: the model's table is {} by {}, the direct one {} by {}",
        predicted.index_1.len(),
        predicted.index_2.len(),
        direct.index_1.len(),
        direct.index_2.len()
    );
    let magnitude = fit::magnitude(&direct.values.iter().flatten().copied().collect::<Vec<_>>());
    let mut list = Vec::new();
    for (i, (a, b)) in predicted.index_1.iter().zip(&direct.index_1).enumerate() {
        ensure!((a - b).abs() <= 1e-6 * b.abs(), "{cell} {table} at {corner}: slew {a} ps against {b} ps of the direct table");
        for (j, load) in direct.index_2.iter().enumerate() {
            let (p, m) = (predicted.values[i][j], direct.values[i][j]);
            list.push((
                on_sub_grid(i, j),
                Miss {
                    cell: cell.to_string(),
                    table: table.to_string(),
                    kind,
                    corner: corner.to_string(),
                    vdd,
                    temp,
                    slew: *b,
                    load: *load,
                    measured: m,
                    predicted: p,
                    ratio: (p - m).abs() / fit::share(kind, m, magnitude),
                },
            ));
        }
    }
    Ok(list)
}

/// every state table of every cell of the model written at one anchor and compared with the
/// direct tables there; `reference` and `direct` are folders of `shard lib --direct` tables
/// A cell that the direct library left out at that corner has no direct tables and is named in
/// the second list.
pub fn full_grid(model: &Model, grid: &crate::grid::Grid, vdd: f64, temp: f64, reference: &Path, direct: &Path, positions: &dyn Fn(&str) -> Result<crate::anchors::Positions>) -> Result<(Vec<(bool, Miss)>, Vec<String>)> {
    let corner = crate::kit::Corner::new(crate::kit::Process::TT, vdd, temp)?;
    let flavour = Flavour::of_cell(&model.cell[0].name)?;
    let k = grid.k_at(flavour, &corner)?;
    let mut list = Vec::new();
    let mut absent = Vec::new();
    for cell in &model.cell {
        let at_reference = read_tables(&reference.join(format!("{}.json", cell.name)))?;
        let path = direct.join(format!("{}.json", cell.name));
        if !path.exists() {
            absent.push(cell.name.clone());
            continue;
        }
        let at_corner = read_tables(&path)?;
        let (reference_slews, _) = grid.reference_axes(&cell.name)?;
        let sub = positions(&cell.name)?;
        for arc in &cell.arc {
            let key = arc.key();
            let reference_group = state_group(&at_reference, &key)?;
            let direct_group = state_group(&at_corner, &key)?;
            for quantity in Quantity::ALL {
                let reference_table = table_of(reference_group, quantity);
                ensure!(reference_table.index_1 == reference_slews, "{}: the reference tables are not on the committed grid", cell.name);
                let predicted = model.predict_table(cell, arc, quantity, vdd, temp, k, reference_table)?;
                let on_sub_grid = |i: usize, j: usize| sub.slews.contains(&i) && sub.loads.contains(&j);
                list.extend(compare_tables(&cell.name, &format!("{} {}", key.label(), quantity.name()), &corner.name(), vdd, temp, quantity.kind(), &predicted, table_of(direct_group, quantity), &on_sub_grid)?);
            }
        }
    }
    ensure!(!list.is_empty(), "{}: no cell has direct tables", direct.display());
    Ok((list, absent))
}

pub fn full_grid_text(rows: &[(String, Vec<(bool, Miss)>, Vec<String>)]) -> String {
    let mut text = String::from("| corner | quantity | entries | between sub-grid points: past the share | median | worst over the share | sub-grid entries: worst over the share | worst value |\n|---|---|---|---|---|---|---|---|\n");
    for (corner, list, _) in rows {
        for kind in [Kind::Delay, Kind::Slew, Kind::Energy] {
            let between = fit::summarise(list.iter().filter(|(on, m)| !on && m.kind == kind).map(|(_, m)| m));
            let on = fit::summarise(list.iter().filter(|(on, m)| *on && m.kind == kind).map(|(_, m)| m));
            let ratio = |s: &fit::Summary| s.worst.as_ref().map(|w| format!("{:.2}", w.ratio)).unwrap_or_else(|| "-".to_string());
            text.push_str(&format!(
                "| {corner} | {} | {} | {} | {:.3} % | {} | {} | {} |\n",
                kind.name(),
                between.count + on.count,
                between.over,
                100.0 * between.median_relative,
                ratio(&between),
                ratio(&on),
                between.worst.as_ref().map(describe).unwrap_or_else(|| "-".to_string())
            ));
        }
    }
    for (corner, _, absent) in rows {
        for cell in absent {
            text.push_str(&format!("\n{cell} is not compared at {corner}: the direct library left it out there, so it has no direct tables.\n"));
        }
    }
    text
}

// transfer to held-out cells

/// The model fitted on every cell but the held-out one, so that neither its shapes nor its
/// coefficients saw that cell's anchors, and the held-out cell's entry of the whole model, of which
/// only the arc states, pins, leakage states and E_arc (read at the reference corner) are kept.
fn without(model: &Model, series: &[CellSeries], held: &str) -> Result<(Model, shape::CellModel, CellSeries)> {
    let target = series.iter().find(|s| s.cell == held).with_context(|| format!("{held}: no anchors"))?.clone();
    let others: Vec<CellSeries> = series.iter().filter(|s| s.cell != held).cloned().collect();
    let rest = shape::model(Flavour::of_cell(held)?, &others, &model.ranks, model.delay_shift, model.command.clone(), model.commit.clone(), model.date.clone())?;
    Ok((rest, model.cell(held)?.clone(), target))
}

/// Coefficients of an unseen size, interpolated in ln(drive) between those of its two
/// neighbours entry by entry, judged at every anchor of the held-out cell against its own runs.
pub fn size_transfer(model: &Model, series: &[CellSeries], held: &str, neighbours: [(&str, f64); 2], drive: f64) -> Result<Vec<Miss>> {
    let (rest, mut cell, target) = without(model, series, held)?;
    let low = rest.cell(neighbours[0].0)?;
    let high = rest.cell(neighbours[1].0)?;
    let t = (drive.ln() - neighbours[0].1.ln()) / (neighbours[1].1.ln() - neighbours[0].1.ln());
    let blend = |a: &[f64], b: &[f64]| -> Vec<f64> { a.iter().zip(b).map(|(x, y)| x + t * (y - x)).collect() };
    for arc in &mut cell.arc {
        let a = low.arc(&arc.key())?;
        let b = high.arc(&arc.key())?;
        arc.cell_rise = blend(&a.cell_rise, &b.cell_rise);
        arc.cell_fall = blend(&a.cell_fall, &b.cell_fall);
        arc.rise_transition = blend(&a.rise_transition, &b.rise_transition);
        arc.fall_transition = blend(&a.fall_transition, &b.fall_transition);
        arc.rise_power = blend(&a.rise_power, &b.rise_power);
        arc.fall_power = blend(&a.fall_power, &b.fall_power);
    }
    for pin in &mut cell.pin {
        let a = low.pin.iter().find(|p| p.name == pin.name).context("neighbour pin")?;
        let b = high.pin.iter().find(|p| p.name == pin.name).context("neighbour pin")?;
        pin.rise_capacitance = blend(&a.rise_capacitance, &b.rise_capacitance);
        pin.fall_capacitance = blend(&a.fall_capacitance, &b.fall_capacitance);
    }
    for state in &mut cell.leakage {
        let a = low.leakage.iter().find(|s| s.when == state.when).context("neighbour leakage state")?;
        let b = high.leakage.iter().find(|s| s.when == state.when).context("neighbour leakage state")?;
        state.power = blend(&a.power, &b.power);
    }
    shape::judge(&rest, &cell, &target)
}

/// the median of every component over the vectors
fn median_of(vectors: &[&[f64]]) -> Result<Vec<f64>> {
    let first = vectors.first().context("an empty class")?;
    (0..first.len())
        .map(|i| crate::study::median(&vectors.iter().map(|v| v[i]).collect::<Vec<_>>()).context("a class without a finite coefficient"))
        .collect()
}

/// the class of one table: output edge and quantity by the table's name, and the depth of the
/// stack that holds the output at the end of its edge
pub fn class_of(cell: &crate::netlist::Cell, function: &crate::logic::Function, key: &StateKey, quantity: Quantity) -> Result<(String, usize)> {
    let arcs = crate::logic::arcs(function);
    let arc = arcs
        .iter()
        .find(|arc| arc.input == key.input && arc.output == key.output && crate::deck::side_label(&arc.side) == key.side)
        .with_context(|| format!("{}: no arc {}", cell.name, key.label()))?;
    let rising = matches!(quantity, Quantity::CellRise | Quantity::RiseTransition | Quantity::RisePower);
    // the input's level once the output has reached its new level
    let input_high = rising == (arc.sense == crate::logic::Sense::PositiveUnate);
    let mut state = arc.side.clone();
    state.push((arc.input.clone(), input_high));
    Ok((quantity.name().to_string(), crate::logic::stack_depth(cell, &state, &arc.output)?))
}

/// Coefficients of an unseen function, entry by entry the median of its class over every other
/// cell, judged at every anchor of the held-out cell against its own runs.
pub fn function_transfer(model: &Model, series: &[CellSeries], held: &str) -> Result<Vec<Miss>> {
    let (rest, mut cell, target) = without(model, series, held)?;
    let mut classes: std::collections::BTreeMap<(String, usize), Vec<&[f64]>> = std::collections::BTreeMap::new();
    let mut pins: std::collections::BTreeMap<bool, Vec<&[f64]>> = std::collections::BTreeMap::new();
    let mut leakage: Vec<&[f64]> = Vec::new();
    for other in &rest.cell {
        let cell = crate::netlist::load(&other.name)?;
        let function = crate::logic::function(&cell)?;
        ensure!(other.slews.len() == target.reference_slews.len() && other.loads.len() == target.loads.len(), "{}: sub-grid differs from {held}'s", other.name);
        for arc in &other.arc {
            for quantity in Quantity::ALL {
                classes.entry(class_of(&cell, &function, &arc.key(), quantity)?).or_default().push(arc.coefficients(quantity));
            }
        }
        for pin in &other.pin {
            pins.entry(true).or_default().push(&pin.rise_capacitance);
            pins.entry(false).or_default().push(&pin.fall_capacitance);
        }
        leakage.extend(other.leakage.iter().map(|state| state.power.as_slice()));
    }

    let netlist = crate::netlist::load(held)?;
    let function = crate::logic::function(&netlist)?;
    for arc in &mut cell.arc {
        let key = arc.key();
        for quantity in Quantity::ALL {
            let class = class_of(&netlist, &function, &key, quantity)?;
            let members = classes.get(&class).with_context(|| format!("{held} {}: no other cell has class {} at stack depth {}", key.label(), class.0, class.1))?;
            let median = median_of(members)?;
            match quantity {
                Quantity::CellRise => arc.cell_rise = median,
                Quantity::CellFall => arc.cell_fall = median,
                Quantity::RiseTransition => arc.rise_transition = median,
                Quantity::FallTransition => arc.fall_transition = median,
                Quantity::RisePower => arc.rise_power = median,
                Quantity::FallPower => arc.fall_power = median,
            }
        }
    }
    for pin in &mut cell.pin {
        pin.rise_capacitance = median_of(pins.get(&true).context("no other pin")?)?;
        pin.fall_capacitance = median_of(pins.get(&false).context("no other pin")?)?;
    }
    let leakage_median = median_of(&leakage)?;
    for state in &mut cell.leakage {
        state.power = leakage_median.clone();
    }
    shape::judge(&rest, &cell, &target)
}

/// a transfer's error per quantity over every anchor, in shares, and for delay and slew against
/// the bound of 5 % or 2 ps, five thirds of the share
pub fn transfer_text(rows: &[(String, Vec<Miss>)]) -> String {
    let mut text = String::from("| held out | quantity | values | past the share | past 5 % or 2 ps | median error | worst over the share | worst value |\n|---|---|---|---|---|---|---|---|\n");
    for (label, misses) in rows {
        for kind in Kind::ALL {
            let summary = fit::summarise(misses.iter().filter(|m| m.kind == kind));
            if summary.count == 0 {
                continue;
            }
            let bound = match kind {
                Kind::Delay | Kind::Slew => misses.iter().filter(|m| m.kind == kind && m.ratio > 5.0 / 3.0).count().to_string(),
                _ => "-".to_string(),
            };
            text.push_str(&format!(
                "| {label} | {} | {} | {} | {bound} | {:.2} % | {} | {} |\n",
                kind.name(),
                summary.count,
                summary.over,
                100.0 * summary.median_relative,
                summary.worst.as_ref().map(|w| format!("{:.2}", w.ratio)).unwrap_or_default(),
                summary.worst.as_ref().map(describe).unwrap_or_default()
            ));
        }
    }
    text
}
