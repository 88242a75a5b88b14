use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::characterise::{thresholds, value};
use crate::deck::{self, PpaPoint, PpaWindow, Thresholds};
use crate::interp;
use crate::kit::{self, Corner, Flavour};
use crate::lef;
use crate::logic::{self, Function, Sense};
use crate::netlist::{self, Cell};
use crate::ngspice::{self, Job, Rail, Values};
use crate::shipped::{self, Group};
use crate::sta;

pub const DRIVER: &str = "BUFx2_ASAP7_75t_R";

/// Solver setting of the PPA decks: the characterisation's, with Gear integration. Under the
/// trapezoidal rule with tighter tolerances, runs of INVx1_R and NAND2xp5_R with a rising input
/// stopped with "timestep too small" at the driver's input gate after the source's edge
/// (0.70 V, 25 C). Gear moved their delays by 0.004 % at most.
pub const PPA_SOLVER_OPTIONS: &str = "klu itl1=2000 method=gear";
pub const PPA_LOAD_FF: f64 = 2.5;

/// the bound on a PPA delay against OpenSTA's timing of the written library, that of a timed path
pub const DELAY_BOUND: f64 = 0.10;

const MEASURES: [&str; 9] = [
    "delay",
    "out_slew",
    "in_slew",
    "steady_charge",
    "switching_charge",
    "pin_start",
    "pin_end",
    "out_start",
    "out_end",
];

/// one single-input transition that flips the measured output
#[derive(Clone, Debug, PartialEq)]
pub struct Scenario {
    pub input: String,
    pub output: String,
    pub side: Vec<(String, bool)>,
    pub rising_input: bool,
    pub rising_output: bool,
}

impl Scenario {
    /// every input's level before the transition
    pub fn start_state(&self) -> Vec<(String, bool)> {
        let mut state = self.side.clone();
        state.push((self.input.clone(), !self.rising_input));
        state
    }

    pub fn label(&self) -> String {
        format!(
            "{} {} side {}",
            self.input,
            if self.rising_input { "rise" } else { "fall" },
            deck::side_label(&self.side)
        )
    }
}

/// Both directions of every sensitising transition of each output, so that a state counts once for
/// each scenario that starts in it.
pub fn scenarios(function: &Function) -> Vec<Scenario> {
    let mut list = Vec::new();
    for arc in logic::arcs(function) {
        let positive = arc.sense == Sense::PositiveUnate;
        for rising_input in [true, false] {
            list.push(Scenario {
                input: arc.input.clone(),
                output: arc.output.clone(),
                side: arc.side.clone(),
                rising_input,
                rising_output: rising_input == positive,
            });
        }
    }
    list
}

/// one scenario as measured, in SI units
#[derive(Clone, Debug, PartialEq)]
pub struct Measured {
    pub scenario: Scenario,
    pub delay: f64,
    /// output slew, 20 % to 80 % of the supply
    pub output_slew: f64,
    /// slew at the cell's input, at the library's thresholds, where the library is looked up
    pub input_slew: f64,
    /// mean cell supply power over the steady window before the source moves
    pub leakage: f64,
    /// supply energy from the source's start to the end, leakage included
    pub switching: f64,
    /// C V^2 on a rising output, nothing on a falling one
    pub load_energy: f64,
}

impl Measured {
    pub fn internal_energy(&self) -> f64 {
        self.switching - self.load_energy
    }
}

/// the five figures of a cell, in seconds, watts, joules and square micrometres
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub worst_rise_delay: f64,
    pub worst_fall_delay: f64,
    pub leakage: f64,
    pub internal_energy: f64,
    pub area: f64,
}

/// Worst delays over the scenarios of each output edge; leakage and internal energy averaged with
/// equal weight per scenario.
pub fn figures(measured: &[Measured], area: f64) -> Result<Figures> {
    if measured.is_empty() {
        bail!("no scenario was measured");
    }
    if let Some(m) = measured.iter().find(|m| !(m.delay.is_finite() && m.leakage.is_finite() && m.switching.is_finite())) {
        bail!("{}: a reading is not a number", m.scenario.label());
    }
    let worst = |rising: bool| -> Result<f64> {
        let delays: Vec<f64> = measured.iter().filter(|m| m.scenario.rising_output == rising).map(|m| m.delay).collect();
        if delays.is_empty() {
            bail!("no scenario with a {} output", if rising { "rising" } else { "falling" });
        }
        Ok(delays.into_iter().fold(f64::NEG_INFINITY, f64::max))
    };
    let count = measured.len() as f64;
    Ok(Figures {
        worst_rise_delay: worst(true)?,
        worst_fall_delay: worst(false)?,
        leakage: measured.iter().map(|m| m.leakage).sum::<f64>() / count,
        internal_energy: measured.iter().map(Measured::internal_energy).sum::<f64>() / count,
        area,
    })
}

/// everything the protocol needs at one corner
pub struct PpaSetup {
    pub corner: Corner,
    pub model: PathBuf,
    pub osdi: PathBuf,
    pub runs: PathBuf,
    pub jobs: usize,
    /// solver options of the transients (None: the PPA setting)
    pub options: Option<String>,
    /// slew factor of the R flavour at the corner, which scales the time-step limit
    pub k: f64,
    pub load_ff: f64,
}

struct Loaded {
    cell: Cell,
    function: Function,
}

fn read(name: &str) -> Result<Loaded> {
    let cell = netlist::load(name)?;
    let function = logic::function(&cell)?;
    Ok(Loaded { cell, function })
}

/// With BUFx2_R both driver and cell, raising its two 1e-5 ohm resistors to the floor moved its
/// delay from 21.38671 to 21.38675 ps at 0.70 V, 25 C.
fn floored(cell: &Cell) -> Cell {
    cell.with_resistance_floor(netlist::RESISTANCE_FLOOR_OHMS)
}

/// the ngspice copy of the driver and the cell, once when the cell is the driver itself
fn netlist_text(driver: &Cell, cell: &Cell) -> String {
    if driver.name == cell.name {
        floored(cell).ngspice_text()
    } else {
        format!("{}{}", floored(driver).ngspice_text(), floored(cell).ngspice_text())
    }
}

/// the cell's nets from their switch-level levels, and the net between driver and cell at its
/// start level
fn nodeset(cell: &Loaded, scenario: &Scenario, vdd: f64) -> Result<String> {
    let cell_levels = logic::node_levels(&cell.cell, &scenario.start_state())?;
    let mut text = deck::nodeset(&cell_levels, &cell.cell.ports, vdd);
    let between = format!(".nodeset v({})", scenario.input);
    if !text.lines().any(|line| line.starts_with(&format!("{between}="))) {
        let level = if scenario.rising_input { "0".to_string() } else { format!("{vdd:.6}") };
        text.push_str(&format!("\n{between}={level}"));
    }
    Ok(text)
}

fn job(setup: &PpaSetup, th: &Thresholds, cell: &Loaded, driver: &Loaded, scenario: &Scenario) -> Result<(Job, PpaWindow)> {
    let vdd = setup.corner.vdd;
    let nodeset = nodeset(cell, scenario, vdd)?;
    let point = PpaPoint {
        cell: &cell.cell.name,
        ports: &cell.cell.ports,
        driver: &driver.cell.name,
        driver_ports: &driver.cell.ports,
        pin: &scenario.input,
        output: &scenario.output,
        side: &scenario.side,
        rising_input: scenario.rising_input,
        rising_output: scenario.rising_output,
        load_ff: setup.load_ff,
        nodeset: &nodeset,
        corner: &setup.corner,
        thresholds: th,
        model: &setup.model,
        options: Some(setup.options.as_deref().unwrap_or(PPA_SOLVER_OPTIONS)),
        k: setup.k,
    };
    let (text, window) = deck::ppa_deck(&point)?;
    let level = |high: bool| if high { vdd } else { 0.0 };
    let rail = |measure: &str, expected: f64| Rail { measure: measure.to_string(), expected, swing: vdd };
    let rails = vec![
        rail("pin_start", level(!scenario.rising_input)),
        rail("pin_end", level(scenario.rising_input)),
        rail("out_start", level(!scenario.rising_output)),
        rail("out_end", level(scenario.rising_output)),
    ];
    let name = format!(
        "{} ppa {} load {} at {}",
        cell.cell.name,
        scenario.label(),
        kit::format_number(setup.load_ff),
        setup.corner.name()
    );
    Ok((
        Job {
            name,
            deck: text,
            netlist: netlist_text(&driver.cell, &cell.cell),
            model: setup.model.clone(),
            osdi: setup.osdi.clone(),
            measures: MEASURES.iter().map(|m| m.to_string()).collect(),
            rails,
        },
        window,
    ))
}

/// one run's values as the protocol's figures
pub fn measured(values: &Values, job: &str, scenario: &Scenario, window: &PpaWindow, vdd: f64, load_ff: f64) -> Result<Measured> {
    let get = |name: &str| value(values, name, job);
    let ps = 1e-12;
    let steady = window.t_steady * ps;
    let switching_span = (window.t_stop - window.t_source) * ps;
    if !(steady > 0.0 && switching_span > 0.0) {
        bail!("{job}: the steady and switching windows must have a length");
    }
    let measured = Measured {
        scenario: scenario.clone(),
        delay: get("delay")?,
        output_slew: get("out_slew")?,
        input_slew: get("in_slew")?,
        leakage: -get("steady_charge")? * vdd / steady,
        switching: -get("switching_charge")? * vdd,
        load_energy: if scenario.rising_output { load_ff * 1e-15 * vdd * vdd } else { 0.0 },
    };
    for (name, slew) in [("out_slew", measured.output_slew), ("in_slew", measured.input_slew)] {
        if !(slew > 0.0) {
            bail!("{job}: {name} is {slew:e} s, an edge must take time");
        }
    }
    Ok(measured)
}

/// every scenario of one cell
pub fn measure_cell(setup: &PpaSetup, name: &str) -> Result<(Vec<Measured>, f64)> {
    let flavour = Flavour::of_cell(name)?;
    let th = thresholds(&shipped::shipped_header(flavour)?);
    let cell = read(name)?;
    let driver = read(DRIVER)?;
    let list = scenarios(&cell.function);
    let mut jobs = Vec::new();
    let mut windows = Vec::new();
    for scenario in &list {
        let (job, window) = job(setup, &th, &cell, &driver, scenario)?;
        jobs.push(job);
        windows.push(window);
    }
    let results = ngspice::run_all(&jobs, &setup.runs, setup.jobs);
    let mut failures = Vec::new();
    let mut out = Vec::new();
    for (((result, job), scenario), window) in results.into_iter().zip(&jobs).zip(&list).zip(&windows) {
        match result.and_then(|values| measured(&values, &job.name, scenario, window, setup.corner.vdd, setup.load_ff)) {
            Ok(m) => out.push(m),
            Err(error) => failures.push(format!("{error:#}")),
        }
    }
    if !failures.is_empty() {
        bail!("{name}: {} of {} PPA runs failed:\n{}", failures.len(), jobs.len(), failures.join("\n"));
    }
    Ok((out, lef::area(name)?))
}

/// every scenario and the five figures of each cell, in list order
pub fn measure_cells(setup: &PpaSetup, cells: &[String]) -> Result<Vec<(String, Vec<Measured>, Figures)>> {
    cells
        .iter()
        .map(|cell| {
            let (measured, area) = measure_cell(setup, cell)?;
            let figures = figures(&measured, area)?;
            Ok((cell.clone(), measured, figures))
        })
        .collect()
}

// the written library

/// a `when` string of the library as input levels
fn parse_when(text: &str) -> Result<Vec<(String, bool)>> {
    text.split('&')
        .map(|term| {
            let term = term.trim();
            let (name, level) = match term.strip_prefix('!') {
                Some(name) => (name, false),
                None => (term, true),
            };
            if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
                bail!("'{text}' is not a product of input levels");
            }
            Ok((name.to_string(), level))
        })
        .collect()
}

fn same_state(a: &[(String, bool)], b: &[(String, bool)]) -> bool {
    a.len() == b.len() && a.iter().all(|item| b.contains(item))
}

fn table(group: &Group, library: &Group, name: &str, file: &Path) -> Result<(Vec<f64>, Vec<f64>, Vec<Vec<f64>>)> {
    let table = group.groups(name).next().with_context(|| format!("{}:{}: no {name} table", file.display(), group.line))?;
    let template = table
        .args
        .first()
        .and_then(|t| library.group("power_lut_template", t).or_else(|| library.group("lu_table_template", t)))
        .with_context(|| format!("{}:{}: {name} names no template", file.display(), table.line))?;
    let axis = |key: &str| -> Result<Vec<f64>> {
        let args = table.complex(key).or_else(|| template.complex(key)).with_context(|| format!("{}:{}: {name} has no {key}", file.display(), table.line))?;
        shipped::parse_numbers(&args.join(","))
    };
    let index_1 = axis("index_1")?;
    let index_2 = axis("index_2")?;
    let rows = table.complex("values").with_context(|| format!("{}:{}: {name} has no values", file.display(), table.line))?;
    let values = rows.iter().map(|row| shipped::parse_numbers(row)).collect::<Result<Vec<_>>>()?;
    if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
        bail!("{}:{}: {name} values do not match its index", file.display(), table.line);
    }
    Ok((index_1, index_2, values))
}

/// The library's side of the leakage and energy, weighted by the scenarios as the protocol weights
/// its own: the when-qualified leakage of each scenario's start state, and the internal energy of
/// its arc at the measured input slew and the load, plus its end state's leakage over the
/// switching window. Watts and joules.
pub fn library_figures(
    library: &Group,
    file: &Path,
    cell: &str,
    measured: &[Measured],
    window: &PpaWindow,
    load_ff: f64,
) -> Result<(f64, f64)> {
    let group = library.group("cell", cell).with_context(|| format!("{}: no cell {cell}", file.display()))?;
    let header = shipped::Header::from_library(library, file)?;
    let leakage_scale = header.leakage_watts()?;
    let energy_scale = header.energy_joules()?;
    let time_scale = header.time_seconds()?;
    let cap_scale = header.capacitance_farads()?;

    let mut states = Vec::new();
    for leak in group.groups("leakage_power") {
        let when = leak.simple("when").with_context(|| format!("{}:{}: leakage_power without when", file.display(), leak.line))?;
        let value: f64 = shipped::parse_number(leak.simple("value").with_context(|| format!("{}:{}: leakage_power without value", file.display(), leak.line))?)?;
        states.push((parse_when(when.trim_matches('"'))?, value * leakage_scale));
    }
    let leakage_of = |state: &[(String, bool)]| -> Result<f64> {
        states
            .iter()
            .find(|(levels, _)| same_state(levels, state))
            .map(|(_, value)| *value)
            .with_context(|| format!("{}: {cell} has no leakage_power when {}", file.display(), deck::side_label(state)))
    };

    let (mut leakage, mut energy) = (0.0, 0.0);
    for m in measured {
        let s = &m.scenario;
        leakage += leakage_of(&s.start_state())?;
        let mut end = s.side.clone();
        end.push((s.input.clone(), s.rising_input));
        let pin = group.group("pin", &s.output).with_context(|| format!("{}: {cell} has no pin {}", file.display(), s.output))?;
        let power = pin
            .groups("internal_power")
            .find(|p| {
                p.simple("related_pin").map(|r| r.trim_matches('"')) == Some(s.input.as_str())
                    && p.simple("when").map(|w| parse_when(w.trim_matches('"')).map(|l| same_state(&l, &s.side)).unwrap_or(false)).unwrap_or(s.side.is_empty())
            })
            .with_context(|| format!("{}: {cell} pin {} has no internal_power from {} when {}", file.display(), s.output, s.input, deck::side_label(&s.side)))?;
        let (slews, loads, values) = table(power, library, if s.rising_output { "rise_power" } else { "fall_power" }, file)?;
        let per_transition = interp::bilinear_extended(&slews, &loads, &values, m.input_slew / time_scale, load_ff * 1e-15 / cap_scale)?;
        energy += per_transition * energy_scale + leakage_of(&end)? * (window.t_stop - window.t_source) * 1e-12;
    }
    let count = measured.len() as f64;
    Ok((leakage / count, energy / count))
}

/// a worst delay whose library figure lies past the bound, either way, or is no number
pub fn delay_misses(error: f64) -> bool {
    !(error.abs() <= DELAY_BOUND)
}

/// relative difference of the library's figure from the protocol's
pub fn error(library: f64, measured: f64) -> Result<f64> {
    if !(library.is_finite() && measured.is_finite()) || measured == 0.0 {
        bail!("cannot compare {library:e} with {measured:e}");
    }
    Ok(library / measured - 1.0)
}

/// the protocol's table in the paper's units, one row a cell
pub fn csv(rows: &[(String, Figures)]) -> String {
    let mut text = String::from("cell,worst_rise_delay_s,worst_fall_delay_s,leakage_power_w,internal_energy_j,area_um2\n");
    for (cell, f) in rows {
        let _ = writeln!(
            text,
            "{cell},{:e},{:e},{:e},{:e},{}",
            f.worst_rise_delay, f.worst_fall_delay, f.leakage, f.internal_energy, f.area
        );
    }
    text
}

pub fn window(setup: &PpaSetup) -> PpaWindow {
    deck::ppa_window(setup.k)
}

/// the protocol's 40 ps edge from rail to rail, as a slew at the library's thresholds
pub fn source_transition_ps(th: &Thresholds) -> f64 {
    deck::PPA_SOURCE_EDGE_PS * (th.slew_upper_rise - th.slew_lower_rise) / th.slew_derate
}

/// OpenSTA's worst rise and fall delay of the cell over the same scenarios, in seconds
pub fn sta_worst(libraries: &[PathBuf], cell: &str, measured: &[Measured], load_ff: f64, work: &Path) -> Result<(f64, f64)> {
    let th = thresholds(&shipped::shipped_header(Flavour::R)?);
    let mut scenarios: Vec<sta::Scenario> = Vec::new();
    for m in measured {
        let s = &m.scenario;
        if !scenarios.iter().any(|other| other.input == s.input && other.side == s.side) {
            scenarios.push(sta::Scenario { input: s.input.clone(), side: s.side.clone() });
        }
    }
    let first = &measured.first().context("no scenario was measured")?.scenario;
    let output = first.output.clone();
    if measured.iter().any(|m| m.scenario.output != output) {
        bail!("{cell}: OpenSTA times one output at a time, and the scenarios hold several");
    }
    // a scenario's side holds every other input
    let mut inputs: Vec<String> = first.side.iter().map(|(pin, _)| pin.clone()).collect();
    inputs.push(first.input.clone());
    let request = sta::PpaRequest {
        libraries: libraries.to_vec(),
        driver: DRIVER.to_string(),
        cell: cell.to_string(),
        inputs,
        output,
        scenarios,
        source_transition_ps: source_transition_ps(&th),
        load_ff,
        work: work.to_path_buf(),
        sta: PathBuf::from(sta::STA),
    };
    let timings = sta::ppa_timing(&request)?;
    let mut worst = (f64::NEG_INFINITY, f64::NEG_INFINITY);
    for m in measured {
        let s = &m.scenario;
        let timing = timings
            .iter()
            .find(|t| t.input == s.input && t.side == s.side)
            .with_context(|| format!("OpenSTA did not time {cell} {}", s.label()))?;
        let (delay, slot) = if s.rising_output { (timing.rise_ps, &mut worst.0) } else { (timing.fall_ps, &mut worst.1) };
        let delay = delay.with_context(|| format!("OpenSTA has no {} output edge for {cell} {}", if s.rising_output { "rising" } else { "falling" }, s.label()))?;
        *slot = slot.max(delay * 1e-12);
    }
    if !(worst.0.is_finite() && worst.1.is_finite()) {
        bail!("{cell}: OpenSTA gave no worst rise or fall delay");
    }
    Ok(worst)
}

/// Tolerances of the floor run's transients: a tenth of ngspice's default reltol, and abstol=1e-13.
/// With reltol=1e-5, with or without chgtol=1e-17, the runs of NAND2xp5_R with a rising input
/// stopped with "timestep too small" at the driver's input gate at 0.70 V, 25 C, under Gear too.
pub const TIGHT_OPTIONS: &str = "klu itl1=2000 method=gear reltol=1e-4";

/// absolute floors of the two energy classes, in watts and joules
#[derive(Clone, Debug, PartialEq)]
pub struct Floors {
    pub leakage: f64,
    pub internal_energy: f64,
    /// the cell that sets each floor
    pub leakage_cell: String,
    pub internal_energy_cell: String,
}

/// The largest difference of each class between the run at the chosen tolerances and the run at
/// tightened ones. A zero floor would pass any difference, so it is refused.
pub fn floors(chosen: &[(String, Figures)], tight: &[(String, Figures)]) -> Result<Floors> {
    if chosen.is_empty() || chosen.len() != tight.len() {
        bail!("the two floor runs hold {} and {} cells", chosen.len(), tight.len());
    }
    let mut floors = Floors { leakage: 0.0, internal_energy: 0.0, leakage_cell: String::new(), internal_energy_cell: String::new() };
    for ((cell, a), (other, b)) in chosen.iter().zip(tight) {
        if cell != other {
            bail!("the floor runs differ in their cells: {cell} against {other}");
        }
        let leakage = (a.leakage - b.leakage).abs();
        let energy = (a.internal_energy - b.internal_energy).abs();
        if !(leakage.is_finite() && energy.is_finite()) {
            bail!("{cell}: a floor difference is not a number");
        }
        if leakage > floors.leakage {
            floors.leakage = leakage;
            floors.leakage_cell = cell.clone();
        }
        if energy > floors.internal_energy {
            floors.internal_energy = energy;
            floors.internal_energy_cell = cell.clone();
        }
    }
    if !(floors.leakage > 0.0 && floors.internal_energy > 0.0) {
        bail!("a floor of zero is refused (leakage {:e} W, internal energy {:e} J)", floors.leakage, floors.internal_energy);
    }
    Ok(floors)
}
