use std::path::Path;

use anyhow::{Result, bail};

use crate::kit::{Corner, Flavour, format_number};
use crate::netlist::Device;

const ARC_TEMPLATE: &str = include_str!("../templates/arc.sp");
const LEAKAGE_TEMPLATE: &str = include_str!("../templates/leakage.sp");
const PPA_TEMPLATE: &str = include_str!("../templates/ppa.sp");

/// solver setting of every deck, and of signoff's [spice] options. It has no shunt, because
/// 1e12 ohm on every node draws more than the leakage of a small cell. The DC iteration count of
/// 2000 lets AOI22xp5_R find its operating point with every input low at 0.35 V, -40 C, where 500
/// was not enough.
pub const SOLVER_OPTIONS: &str = "klu itl1=2000";

/// supplies, temperature and solver options: the one writer of the corner part of every deck
pub fn corner_part(vdd: f64, temp: f64, options: Option<&str>) -> String {
    let options = options.unwrap_or(SOLVER_OPTIONS);
    let mut text = format!(".temp {}\n", format_number(temp));
    if !options.trim().is_empty() {
        text.push_str(&format!(".options {options}\n"));
    }
    text.push_str(&format!("vdd VDD 0 {}\nvss VSS 0 0", format_number(vdd)));
    text
}

/// thresholds as fractions of the supply, from the shipped header
#[derive(Clone, Debug, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
}

impl Thresholds {
    /// full 0 to 100 % ramp time of an input whose table slew is `slew_ps`
    pub fn ramp_ps(&self, slew_ps: f64, rising: bool) -> f64 {
        let span = if rising {
            self.slew_upper_rise - self.slew_lower_rise
        } else {
            self.slew_upper_fall - self.slew_lower_fall
        };
        slew_ps * self.slew_derate / span
    }
}

/// Fills every `{name}` of the template. A value may hold braces of its own (a nodeset
/// expression), so placeholders are looked for in the template only, where every brace must open
/// one.
pub fn fill(template: &str, values: &[(&str, String)]) -> Result<String> {
    let mut rest = template;
    while let Some(start) = rest.find('{') {
        let after = &rest[start + 1..];
        let Some(end) = after.find('}') else {
            bail!("template brace at '{}' is never closed", &rest[start..rest.len().min(start + 30)]);
        };
        let name = &after[..end];
        let placeholder = !name.is_empty() && name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_');
        if !placeholder {
            bail!("template brace {{{name}}} is not a placeholder");
        }
        if !values.iter().any(|(given, _)| *given == name) {
            bail!("template placeholder {{{name}}} left unfilled");
        }
        rest = &after[end + 1..];
    }
    let mut text = template.to_string();
    for (name, value) in values {
        let key = format!("{{{name}}}");
        if !template.contains(&key) {
            bail!("template has no placeholder {key}");
        }
        text = text.replace(&key, value);
    }
    Ok(text)
}

fn volts(value: f64) -> String {
    format!("{value:.6}")
}

fn ps(value: f64) -> String {
    format!("{value:.4}")
}

/// The limit keeps seven decimals. Rounded to four like the times, 0.19998 ps became 0.2000 ps
/// and put a ramp of XNOR2xp5_R at 0.90 V, 125 C exactly 5420.5 limits long, which ngspice
/// ended a 2.5e-25 s step short of.
fn limit(value: f64) -> String {
    format!("{value:.7}")
}

/// one arc state at one table entry: the input rises, then falls
pub struct ArcPoint<'a> {
    pub cell: &'a str,
    pub ports: &'a [String],
    pub pin: &'a str,
    pub output: &'a str,
    pub side: &'a [(String, bool)],
    /// output follows the input
    pub positive: bool,
    pub slew_ps: f64,
    pub load_ff: f64,
    /// smallest load of the cell's index, a measure of its drive
    pub load_scale_ff: f64,
    /// slew factor of the flavour at the corner, the scale of its edges
    pub k: f64,
    /// `.nodeset` lines of both runs, from `arc_nodeset`
    pub nodeset: &'a str,
    /// every transistor of the output's group is gated by an input
    pub single_stage: bool,
    /// multiple of the time-step rule that the cell takes, from `limit_scale`
    pub limit_scale: f64,
    /// halvings of the time-step rule, 0 as characterised
    pub refine: u32,
    pub corner: &'a Corner,
    pub thresholds: &'a Thresholds,
    pub model: &'a Path,
    pub options: Option<&'a str>,
}

/// `.nodeset` lines that start the operating point from the switch-level levels. Under KLU an
/// operating point started from zero can converge to nodes at 1e16 V (XNOR2xp5_L, A=1 B=0 at
/// 0.55 V, 25 C) or -3e17 V (A2O1A1Ixp33_SL at 0.35 V, 125 C).
pub fn nodeset(levels: &[(String, bool)], ports: &[String], vdd: f64) -> String {
    levels
        .iter()
        .map(|(net, high)| format!(".nodeset v({})={}", node_of(net, ports), if *high { volts(vdd) } else { "0".to_string() }))
        .collect::<Vec<_>>()
        .join("\n")
}

/// a net of the cell as the deck names it: a port as itself, an inner net inside `xdut`
fn node_of(net: &str, ports: &[String]) -> String {
    if ports.iter().any(|port| port == net) { net.to_string() } else { format!("xdut.{net}") }
}

/// `.nodeset` lines of an arc deck, whose two runs start in the states with the switching input
/// low and high. A net at the same level in both states gets a number, and a net that differs
/// follows the parameter `flip`, 0 in the first run and 1 in the second. Started from the first
/// state's levels, the second run's operating point took 2039 Newton iterations and gmin stepping
/// (A2O1A1Ixp33_R input C at A1=1, A2=1, B=0, 640 ps, 0.36 fF), against 5 for the first. A net
/// that has no switch-level level in one of the two states gets no line.
pub fn arc_nodeset(low: &[(String, bool)], high: &[(String, bool)], ports: &[String], vdd: f64) -> String {
    let mut lines = vec![".param flip=0".to_string()];
    for (net, low_level) in low {
        let Some((_, high_level)) = high.iter().find(|(other, _)| other == net) else {
            continue;
        };
        let value = match (low_level, high_level) {
            (true, true) => volts(vdd),
            (false, false) => "0".to_string(),
            (false, true) => format!("{{{}*flip}}", volts(vdd)),
            (true, false) => format!("{{{}*(1-flip)}}", volts(vdd)),
        };
        lines.push(format!(".nodeset v({})={value}", node_of(net, ports)));
    }
    lines.join("\n")
}

/// edge times of the two runs of an arc deck, in ps
#[derive(Clone, Debug, PartialEq)]
pub struct Window {
    /// start of the input ramp in either run
    pub t_edge: f64,
    pub ramp: f64,
    pub fall_ramp: f64,
    /// end of the measured window of the run whose input rises
    pub t_stop_first: f64,
    /// the same for the run whose input falls
    pub t_stop_second: f64,
    pub t_max: f64,
    /// straight pieces of each ramp
    pub pieces: u32,
}

impl Window {
    /// measured span of the run whose input rises
    pub fn first_span(&self) -> f64 {
        self.t_stop_first - self.t_edge
    }

    pub fn second_span(&self) -> f64 {
        self.t_stop_second - self.t_edge
    }
}

/// Output edge time expected at a corner whose slew factor is k: the reference estimate of the
/// load term times k, and for a single-stage output a tenth of the input slew, which is already
/// on the corner's axis. An output behind an inner stage switches in the time of that stage, so
/// the input slew adds nothing: with it, the output slew of XNOR2xp5_R and of every buffer at
/// 0.90 V, -40 C, the largest slew and the smallest load moved by up to 0.85 % when the limit was
/// halved.
pub fn edge_estimate_ps(slew_ps: f64, load_ff: f64, load_scale_ff: f64, k: f64, single_stage: bool) -> f64 {
    let follows_input = if single_stage { 0.1 * slew_ps } else { 0.0 };
    8.0 * load_ff / load_scale_ff * k + follows_input
}

/// Time-step limit: a sixtieth of the expected output edge, at least 0.2 ps. An output behind an
/// inner stage takes a ninetieth, because its last stage switches faster than the estimate (a
/// sixtieth moved the output slew of XNOR2xp5_SL, input B at A=1, 640 ps and 23.04 fF, by 0.202 %
/// when halved), and keeps a sixteenth of the ramp as well, because the inner stage switches as
/// fast as a short ramp whatever the load (without it, halving moved the delay of BUFx12_SL at
/// 5 ps and 368.64 fF by 0.25 %).
pub fn time_step_ps(edge_ps: f64, ramp_ps: f64, single_stage: bool) -> f64 {
    let limit = if single_stage { edge_ps / 60.0 } else { (edge_ps / 90.0).min(ramp_ps / 16.0) };
    limit.max(0.2)
}

/// Cells of the R flavour that keep the rule, because halving twice the rule moved a value by
/// more than the bound on the whole grid: at the reference corner the delay of A2O1A1Ixp33_R input
/// C at A1=1, A2=1, B=0, 1280 ps, 0.36 fF by 1.18 of it, the fall slew of AOI22xp5_R input B1 at
/// A1=A2=0, B2=1, 1280 ps, 0.36 fF by 1.06 and the rise slew of XNOR2xp5_R input A at B=1,
/// 1280 ps, 11.52 fF by 1.04, and at 0.35 V, -40 C the fall slew of MAJIxp5_R input B at A=1,
/// C=0, 4030.21 ps, 0.36 fF by 1.19 and the fall slew of INVx1_R at 16120.8 ps, 34.56 fF by 1.07.
/// NAND2xp5_R passed the whole grid at both corners (0.95 at most) but its four-entry halving at
/// 0.90 V, -40 C moved the fall slew of input B at A=1, 831.48 ps, 0.36 fF by 1.10. OAI211xp5_R
/// passed halving at twice the rule, but a quarter of that limit moved the fall_power of input B at
/// A2=1, A1=0, C=1, 560 ps, 17.28 fF at the reference corner from 0.00317 to 0.00299 fJ, 1.03 of
/// 5 % or the floor.
const R_CELLS_AT_THE_RULE: [&str; 7] = [
    "A2O1A1Ixp33_ASAP7_75t_R",
    "OAI211xp5_ASAP7_75t_R",
    "AOI22xp5_ASAP7_75t_R",
    "XNOR2xp5_ASAP7_75t_R",
    "MAJIxp5_ASAP7_75t_R",
    "INVx1_ASAP7_75t_R",
    "NAND2xp5_ASAP7_75t_R",
];

/// Multiple of the time-step rule per cell. The R buffers take twice the rule: on sixteen
/// decks of AOI22xp5_R, XNOR2xp5_R and BUFx12_R at the reference corner and at 0.35 V, -40 C,
/// twice the rule moved no delay or slew by more than 0.82 of the halving bound against a limit
/// eight times tighter, where four times moved a slew by 0.61 %. The L and SL cells keep the rule,
/// because twice the rule moved the rise slew of A2O1A1Ixp33_L at 0.35 V, -40 C, 1494 ps and
/// 17.28 fF by 1.75 of the bound.
pub fn limit_scale(cell: &str) -> Result<f64> {
    Ok(match Flavour::of_cell(cell)? {
        Flavour::R if !R_CELLS_AT_THE_RULE.contains(&cell) => 2.0,
        _ => 1.0,
    })
}

/// Straight pieces of each input ramp. KLU lost every step inside the ramp at an inner node of
/// the stack when a step spanned a quarter of the ramp (OAI211xp5_R and A2O1A1Ixp33_R at 0.90 V,
/// -40 C, 10 ps) or an eighth (input C of OAI211xp5_R at 0.70 V, 40 ps, 23.04 fF). A breakpoint
/// at every sixteenth holds the step inside the ramp without holding it anywhere else, where a
/// short ramp into a large load would otherwise set the limit of the whole run.
pub const RAMP_PIECES: u32 = 16;

/// a run goes on two limits and a seventh past its last measure
pub fn end_time(window: &Window, t_stop: f64) -> f64 {
    t_stop + (2.0 + 1.0 / 7.0) * window.t_max
}

/// three times the steps that the limit alone forces on the longer run, and room for the edge
pub fn max_steps(window: &Window) -> u64 {
    (3.0 * window.t_stop_first.max(window.t_stop_second) / window.t_max) as u64 + 5000
}

pub fn window(point: &ArcPoint) -> Window {
    let ramp = point.thresholds.ramp_ps(point.slew_ps, true);
    let fall_ramp = point.thresholds.ramp_ps(point.slew_ps, false);
    let edge = edge_estimate_ps(point.slew_ps, point.load_ff, point.load_scale_ff, point.k, point.single_stage);
    let finer = f64::from(1u32 << point.refine);
    // A breakpoint or run end that ngspice reaches after a whole number of limits from another
    // can be left a 1e-23 s step short, which aborts the run as "timestep too small". Every
    // breakpoint therefore sits at its own seventh of the limit from the one before it. A ramp
    // piece no longer than the limit, as where a sixteenth of the ramp sets it, is crossed by the
    // short steps that ngspice takes after every breakpoint.
    let seventh = 1.0 / 7.0;
    let first = time_step_ps(edge, ramp, point.single_stage) * point.limit_scale / finer;
    let piece = ramp / (f64::from(RAMP_PIECES) * finer);
    let t_max = if piece > first { piece / ((piece / first).ceil() + seventh) } else { first };
    let t_max = (t_max * 1e7).round() / 1e7;
    let off_grid = |span: f64| ((span / t_max).ceil() + seventh) * t_max;
    // buffers add an inner stage's delay that no load term sees
    let quiet = 3.0 * edge + 70.0 * point.k;
    let t_edge = off_grid(20.0);
    Window {
        t_edge,
        ramp,
        fall_ramp,
        t_stop_first: t_edge + ramp + off_grid(quiet),
        t_stop_second: t_edge + fall_ramp + off_grid(quiet),
        t_max,
        pieces: RAMP_PIECES << point.refine,
    }
}

/// input times and levels of one run: the state before the edge, a ramp in straight pieces, the
/// state after
fn input_points(window: &Window, rising: bool, vdd: f64) -> Vec<(f64, f64)> {
    let ramp = if rising { window.ramp } else { window.fall_ramp };
    let level = |part: f64| if rising { vdd * part } else { vdd * (1.0 - part) };
    let mut points = vec![(0.0, level(0.0)), (window.t_edge, level(0.0))];
    for i in 1..=window.pieces {
        let part = f64::from(i) / f64::from(window.pieces);
        points.push((window.t_edge + part * ramp, level(part)));
    }
    points
}

/// One run's input as text: the rising input as a pwl source in ps, the falling input as the
/// vector that `alter` gives that source, in seconds.
fn input_text(window: &Window, rising: bool, vdd: f64) -> String {
    let unit = if rising { "p" } else { "e-12" };
    input_points(window, rising, vdd)
        .iter()
        .map(|(time, level)| if *time == 0.0 { format!("0 {}", volts(*level)) } else { format!("{}{unit} {}", ps(*time), volts(*level)) })
        .collect::<Vec<_>>()
        .join(" ")
}

pub fn side_label(side: &[(String, bool)]) -> String {
    if side.is_empty() {
        return "none".to_string();
    }
    side.iter()
        .map(|(pin, level)| format!("{pin}={}", u8::from(*level)))
        .collect::<Vec<_>>()
        .join(",")
}

pub fn arc_deck(point: &ArcPoint) -> Result<(String, Window)> {
    let vdd = point.corner.vdd;
    let th = point.thresholds;
    let w = window(point);

    let (out_first, out_second) = if point.positive { ("rise", "fall") } else { ("fall", "rise") };
    let out_level = |edge: &str| if edge == "rise" { th.output_rise } else { th.output_fall };
    let slew_span = |edge: &str| {
        if edge == "rise" {
            (th.slew_lower_rise, th.slew_upper_rise)
        } else {
            (th.slew_upper_fall, th.slew_lower_fall)
        }
    };
    let (first_from, first_to) = slew_span(out_first);
    let (second_from, second_to) = slew_span(out_second);

    let side_sources = point
        .side
        .iter()
        .map(|(pin, level)| format!("v{pin} {pin} 0 {}", if *level { volts(vdd) } else { "0".into() }))
        .collect::<Vec<_>>()
        .join("\n");

    let text = fill(
        ARC_TEMPLATE,
        &[
            ("cell", point.cell.to_string()),
            ("pin", point.pin.to_string()),
            ("side", side_label(point.side)),
            ("slew_ps", format_number(point.slew_ps)),
            ("load_ff", format_number(point.load_ff)),
            ("corner", point.corner.name()),
            ("model", point.model.display().to_string()),
            ("corner_part", corner_part(vdd, point.corner.temp, point.options)),
            ("side_sources", side_sources),
            ("t_edge", ps(w.t_edge)),
            ("input_rise", input_text(&w, true, vdd)),
            ("input_fall", input_text(&w, false, vdd)),
            ("nodeset", point.nodeset.to_string()),
            ("ports", point.ports.join(" ")),
            ("output", point.output.to_string()),
            ("t_step", limit(w.t_max)),
            ("t_stop_first", ps(w.t_stop_first)),
            ("t_stop_second", ps(w.t_stop_second)),
            ("t_end_first", ps(end_time(&w, w.t_stop_first))),
            ("t_end_second", ps(end_time(&w, w.t_stop_second))),
            ("max_steps", max_steps(&w).to_string()),
            ("t_max", limit(w.t_max)),
            ("in_first_v", volts(vdd * th.input_rise)),
            ("out_first_v", volts(vdd * out_level(out_first))),
            ("out_first", out_first.to_string()),
            ("in_second_v", volts(vdd * th.input_fall)),
            ("out_second_v", volts(vdd * out_level(out_second))),
            ("out_second", out_second.to_string()),
            ("first_from_v", volts(vdd * first_from)),
            ("first_to_v", volts(vdd * first_to)),
            ("second_from_v", volts(vdd * second_from)),
            ("second_to_v", volts(vdd * second_to)),
        ],
    )?;
    Ok((text, w))
}

/// the power that every device of the cell takes from its terminals, summed into `leakage_power`;
/// the bulk current is what the drain, source and gate currents leave
pub fn device_power(ports: &[String], devices: &[Device]) -> String {
    let node = |name: &str| {
        if ports.iter().any(|port| port.eq_ignore_ascii_case(name)) {
            format!("v({name})")
        } else {
            format!("v(xdut.{name})")
        }
    };
    let mut lines = vec!["let leakage_power = 0".to_string()];
    for device in devices {
        let current = |quantity: &str| format!("@n.xdut.{}[{quantity}]", device.instance_name().to_ascii_lowercase());
        let (drain, source, gate) = (current("ideff"), current("iseff"), current("igtot"));
        lines.push(format!(
            "let leakage_power = leakage_power + {}*{drain} + {}*{source} + {}*{gate} - {}*({drain}+{source}+{gate})",
            node(&device.drain),
            node(&device.source),
            node(&device.gate),
            node(&device.bulk)
        ));
    }
    lines.join("\n")
}

/// The two solutions of every leakage state, whose device sums must agree. Both start from the
/// switch-level levels. The first takes the chosen solver and is the value written, the second
/// takes ngspice's own sparse solver. A second solution started from zero instead settled
/// NAND2xp5_R with A=B=1 at 0.469 V, 108.1 C with its output at -2e31 V, which tells nothing of
/// the first.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Solution {
    First,
    Second,
}

impl Solution {
    pub fn label(self) -> &'static str {
        match self {
            Solution::First => "first",
            Solution::Second => "second",
        }
    }
}

/// solver options of the second leakage solution: ngspice's own sparse solver
pub const WITNESS_OPTIONS: &str = "itl1=2000";

pub fn leakage_deck(
    cell: &str,
    ports: &[String],
    devices: &[Device],
    inputs: &[(String, bool)],
    outputs: &[String],
    levels: &[(String, bool)],
    corner: &Corner,
    model: &Path,
    solution: Solution,
    options: Option<&str>,
) -> Result<String> {
    let vdd = corner.vdd;
    let options = match solution {
        Solution::First => options,
        Solution::Second => Some(WITNESS_OPTIONS),
    };
    let input_sources = inputs
        .iter()
        .map(|(pin, level)| format!("v{pin} {pin} 0 {}", if *level { volts(vdd) } else { "0".into() }))
        .collect::<Vec<_>>()
        .join("\n");
    let mut power_sum = format!("-vdd#branch*{}", volts(vdd));
    for (pin, level) in inputs {
        if *level {
            power_sum.push_str(&format!(" - v{pin}#branch*{}", volts(vdd)));
        }
    }
    let output_prints = outputs
        .iter()
        .map(|pin| format!("let out_{0} = v({0})\nprint out_{0}", pin.to_ascii_lowercase()))
        .collect::<Vec<_>>()
        .join("\n");
    fill(
        LEAKAGE_TEMPLATE,
        &[
            ("cell", cell.to_string()),
            ("state", side_label(inputs)),
            ("corner", corner.name()),
            ("solution", solution.label().to_string()),
            ("model", model.display().to_string()),
            ("corner_part", corner_part(vdd, corner.temp, options)),
            ("input_sources", input_sources),
            ("nodeset", nodeset(levels, ports, vdd)),
            ("ports", ports.join(" ")),
            ("power_sum", power_sum),
            ("device_power", device_power(ports, devices)),
            ("output_prints", output_prints),
        ],
    )
}

/// one scenario of the PPA protocol: a buffer on its own supply drives the switching input
pub struct PpaPoint<'a> {
    pub cell: &'a str,
    pub ports: &'a [String],
    pub driver: &'a str,
    pub driver_ports: &'a [String],
    pub pin: &'a str,
    pub output: &'a str,
    pub side: &'a [(String, bool)],
    pub rising_input: bool,
    pub rising_output: bool,
    pub load_ff: f64,
    /// `.nodeset` lines of the start state
    pub nodeset: &'a str,
    pub corner: &'a Corner,
    pub thresholds: &'a Thresholds,
    pub model: &'a Path,
    pub options: Option<&'a str>,
    /// slew factor of the corner, the scale of the time-step limit
    pub k: f64,
}

/// times of a PPA run, in ps
#[derive(Clone, Debug, PartialEq)]
pub struct PpaWindow {
    pub t_steady: f64,
    pub t_source: f64,
    pub t_edge_end: f64,
    pub t_stop: f64,
    pub t_max: f64,
}

pub const PPA_SOURCE_START_PS: f64 = 200.0;
pub const PPA_SOURCE_EDGE_PS: f64 = 40.0;
pub const PPA_STOP_PS: f64 = 3000.0;
pub const PPA_STEADY_PS: f64 = 100.0;

/// Time-step limit of a PPA run: a quarter of a picosecond times the corner's slew factor, set a
/// seventh of a limit off the source's start, because a breakpoint a whole number of limits from
/// the run's start can be left a 1e-23 s step short.
pub fn ppa_window(k: f64) -> PpaWindow {
    let first = 0.25 * k.max(0.2);
    let t_max = PPA_SOURCE_START_PS / ((PPA_SOURCE_START_PS / first).ceil() + 1.0 / 7.0);
    let t_max = (t_max * 1e7).round() / 1e7;
    PpaWindow {
        t_steady: PPA_STEADY_PS,
        t_source: PPA_SOURCE_START_PS,
        t_edge_end: PPA_SOURCE_START_PS + PPA_SOURCE_EDGE_PS,
        t_stop: PPA_STOP_PS,
        t_max,
    }
}

pub fn ppa_deck(point: &PpaPoint) -> Result<(String, PpaWindow)> {
    let vdd = point.corner.vdd;
    let w = ppa_window(point.k);
    let (from, to) = if point.rising_input { (0.0, vdd) } else { (vdd, 0.0) };
    let source = format!(
        "0 {} {}p {} {}p {}",
        volts(from),
        ps(w.t_source),
        volts(from),
        ps(w.t_edge_end),
        volts(to)
    );
    let driver_ports = point
        .driver_ports
        .iter()
        .map(|port| match port.as_str() {
            "VDD" => Ok("VDDB".to_string()),
            "VSS" => Ok("VSS".to_string()),
            "A" => Ok("SRC".to_string()),
            "Y" => Ok(point.pin.to_string()),
            other => bail!("driver {} has a port {other} that the PPA deck does not connect", point.driver),
        })
        .collect::<Result<Vec<_>>>()?;
    let side_sources = point
        .side
        .iter()
        .map(|(pin, level)| format!("v{pin} {pin} 0 {}", if *level { volts(vdd) } else { "0".into() }))
        .collect::<Vec<_>>()
        .join("\n");
    let edge = |rising: bool| if rising { "rise" } else { "fall" };
    let (out_from, out_to) = if point.rising_output { (0.2, 0.8) } else { (0.8, 0.2) };
    let th = point.thresholds;
    let (in_from, in_to) =
        if point.rising_input { (th.slew_lower_rise, th.slew_upper_rise) } else { (th.slew_upper_fall, th.slew_lower_fall) };
    let text = fill(
        PPA_TEMPLATE,
        &[
            ("cell", point.cell.to_string()),
            ("pin", point.pin.to_string()),
            ("in_edge", edge(point.rising_input).to_string()),
            ("side", side_label(point.side)),
            ("load_ff", format_number(point.load_ff)),
            ("corner", point.corner.name()),
            ("model", point.model.display().to_string()),
            ("corner_part", corner_part(vdd, point.corner.temp, point.options)),
            ("vdd", format_number(vdd)),
            ("side_sources", side_sources),
            ("source", source),
            ("driver_ports", driver_ports.join(" ")),
            ("driver", point.driver.to_string()),
            ("ports", point.ports.join(" ")),
            ("output", point.output.to_string()),
            ("nodeset", point.nodeset.to_string()),
            ("max_steps", ((3.0 * w.t_stop / w.t_max) as u64 + 5000).to_string()),
            ("t_step", limit(w.t_max)),
            ("t_end", ps(w.t_stop + (2.0 + 1.0 / 7.0) * w.t_max)),
            ("t_max", limit(w.t_max)),
            ("half_v", volts(0.5 * vdd)),
            ("out_edge", edge(point.rising_output).to_string()),
            ("out_from_v", volts(out_from * vdd)),
            ("out_to_v", volts(out_to * vdd)),
            ("in_from_v", volts(in_from * vdd)),
            ("in_to_v", volts(in_to * vdd)),
            ("t_steady", ps(w.t_steady)),
            ("t_source", ps(w.t_source)),
            ("t_stop", ps(w.t_stop)),
        ],
    )?;
    Ok((text, w))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Process;

    fn thresholds() -> Thresholds {
        Thresholds {
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            slew_lower_rise: 0.1,
            slew_upper_rise: 0.9,
            slew_lower_fall: 0.1,
            slew_upper_fall: 0.9,
            slew_derate: 1.0,
        }
    }

    #[test]
    fn corner_part_carries_supply_and_temperature() {
        let text = corner_part(0.55, -40.0, None);
        assert!(text.contains(".temp -40\n"));
        assert!(text.contains("vdd VDD 0 0.55"));
        assert!(text.contains(&format!(".options {SOLVER_OPTIONS}\n")));
        assert!(!corner_part(0.7, 25.0, Some("")).contains(".options"));
    }

    #[test]
    fn signoff_simulates_with_the_same_options() {
        for name in ["shard", "shard-full", "shard-extremes", "shard-drawn"] {
            let text = std::fs::read_to_string(format!("signoff/{name}.toml")).unwrap();
            let config: toml::Table = toml::from_str(&text).unwrap();
            let options = config["spice"]["options"].as_str().unwrap();
            assert_eq!(options, SOLVER_OPTIONS, "{name}");
        }
    }

    #[test]
    fn ramp_from_thresholds() {
        let th = thresholds();
        assert!((th.ramp_ps(40.0, true) - 50.0).abs() < 1e-9);
        let narrow = Thresholds { slew_lower_rise: 0.2, slew_upper_rise: 0.8, ..th };
        assert!((narrow.ramp_ps(30.0, true) - 50.0).abs() < 1e-9);
    }

    #[test]
    fn fill_refuses_missing_and_unfilled() {
        assert!(fill("a {x} b", &[("y", "1".into())]).is_err());
        assert!(fill("a {x} {y}", &[("x", "1".into())]).is_err());
        assert_eq!(fill("a {x}", &[("x", "1".into())]).unwrap(), "a 1");
        // braces inside a value are the value's own
        assert_eq!(fill("a {x} b", &[("x", "{0.7*flip}".into())]).unwrap(), "a {0.7*flip} b");
        assert!(fill("a {x} {y_2}", &[("x", "{y_2}".into())]).is_err());
        for broken in ["a {x} {T_edge}", "a {x} {t-edge}", "a {ports {x}", "a {x} {", "a {x} {}"] {
            assert!(fill(broken, &[("x", "1".into())]).is_err(), "{broken}");
        }
    }

    #[test]
    fn arc_deck_edges_follow_sense() {
        let th = thresholds();
        let ports: Vec<String> = ["VSS", "VDD", "A", "B", "Y"].iter().map(|s| s.to_string()).collect();
        let side = vec![("B".to_string(), true)];
        let corner = Corner::new(Process::TT, 0.7, 25.0).unwrap();
        let point = ArcPoint {
            cell: "NAND2xp5_ASAP7_75t_R",
            ports: &ports,
            pin: "A",
            output: "Y",
            side: &side,
            positive: false,
            slew_ps: 20.0,
            load_ff: 1.44,
            load_scale_ff: 0.36,
            k: 1.0,
            nodeset: ".nodeset v(xdut.n1)=0.700000",
            single_stage: true,
            corner: &corner,
            thresholds: &th,
            model: Path::new("/models/7nm_TT.pm"),
            limit_scale: 1.0,
            refine: 0,
            options: None,
        };
        let (text, w) = arc_deck(&point).unwrap();
        assert!(text.starts_with("* shard arc NAND2xp5_ASAP7_75t_R pin A side B=1"));
        assert!(text.contains("targ v(Y) val=0.350000 fall=1\n"));
        assert!(text.contains("vB B 0 0.700000"));
        assert!(text.contains("xdut VSS VDD A B Y NAND2xp5_ASAP7_75t_R"));
        assert!(text.contains("cload Y 0 1.44f\n.nodeset v(xdut.n1)=0.700000\n"));
        assert!(w.t_stop_first > w.t_edge + w.ramp && w.t_stop_second > w.t_edge + w.fall_ramp);
        // the second run starts high and falls, from its own operating point
        let alter = text.lines().find(|line| line.starts_with("alter @vin[pwl] = [ 0 0.700000 ")).unwrap();
        assert!(alter.ends_with(" 0.000000 ]"), "{alter}");
        let runs: Vec<&str> = text.lines().filter(|line| line.starts_with("tran ")).collect();
        assert_eq!(runs.len(), 2);
        let (first, alter_at, second) = (
            text.find(runs[0]).unwrap(),
            text.find("alter @vin").unwrap(),
            text.rfind(runs[1]).unwrap(),
        );
        assert!(first < alter_at && alter_at < second);
        assert!(text.find("meas tran delay_first").unwrap() < alter_at);
        assert!(text.find("meas tran delay_second").unwrap() > second);
        // ngspice's CPU time and time points of both runs, for the cost study
        assert_eq!(text.matches("\nrusage time\n").count(), 2);
        // the supply charge from the integrator, read at each window's ends in both runs
        assert!(text.contains("\nbsupply 0 supply_q i=i(vdd)*(time>0 ? 1 : 0)\ncsupply supply_q 0 1e-12\n"));
        for (name, at) in [("supply_q_start_first", w.t_edge), ("supply_q_end_first", w.t_stop_first), ("supply_q_start_second", w.t_edge), ("supply_q_end_second", w.t_stop_second)] {
            assert!(text.contains(&format!("meas tran {name} find v(supply_q) at={}p\n", ps(at))), "{name}");
        }
        assert!(!text.contains("integ i(vdd)"));
        // reset drops the step bound with the old circuit, so it is given again
        let reset = text.find("alterparam flip=1\nreset\nstop after ").unwrap();
        assert!(alter_at > reset && reset > first);
        let positive = ArcPoint { positive: true, ..point };
        let (text, _) = arc_deck(&positive).unwrap();
        assert!(text.contains("targ v(Y) val=0.350000 rise=1\n"));
        assert!(text.contains("slew_first trig v(Y) val=0.070000 rise=1 targ v(Y) val=0.630000 rise=1"));
    }

    #[test]
    fn nodesets_follow_each_run_state() {
        let ports: Vec<String> = ["VSS", "VDD", "A", "B", "Y"].iter().map(|s| s.to_string()).collect();
        let level = |net: &str, high: bool| (net.to_string(), high);
        let low = vec![level("A", false), level("Y", true), level("n1", false), level("n2", true), level("n3", true)];
        let high = vec![level("A", true), level("Y", false), level("n1", false), level("n2", true), level("n4", false)];
        let text = arc_nodeset(&low, &high, &ports, 0.7);
        assert_eq!(
            text,
            ".param flip=0\n.nodeset v(A)={0.700000*flip}\n.nodeset v(Y)={0.700000*(1-flip)}\n.nodeset v(xdut.n1)=0\n.nodeset v(xdut.n2)=0.700000"
        );
    }

    #[test]
    fn leakage_counts_inputs_held_high() {
        let ports: Vec<String> = ["VSS", "VDD", "A", "B", "Y"].iter().map(|s| s.to_string()).collect();
        let inputs = vec![("A".to_string(), true), ("B".to_string(), false)];
        let corner = Corner::new(Process::TT, 0.7, 25.0).unwrap();
        let levels = vec![("Y".to_string(), true), ("n1".to_string(), false)];
        let deck = leakage_deck("NAND2xp5_ASAP7_75t_R", &ports, &[], &inputs, &["Y".into()], &levels, &corner, Path::new("/m.pm"), Solution::First, None).unwrap();
        assert!(deck.starts_with("* shard leakage NAND2xp5_ASAP7_75t_R state A=1,B=0 corner tt solution first\n"));
        assert!(deck.contains(".nodeset v(Y)=0.700000\n.nodeset v(xdut.n1)=0\n"));
        assert!(deck.contains("let source_power = -vdd#branch*0.700000 - vA#branch*0.700000\n"));
        assert!(deck.contains("vA A 0 0.700000\nvB B 0 0\n"));
        assert!(deck.contains("let out_y = v(y)\nprint out_y"));
        assert!(deck.contains(&format!(".options {SOLVER_OPTIONS}\n")));

        // the second solution: ngspice's own solver from the same levels
        let second = leakage_deck("NAND2xp5_ASAP7_75t_R", &ports, &[], &inputs, &["Y".into()], &levels, &corner, Path::new("/m.pm"), Solution::Second, None).unwrap();
        assert!(!WITNESS_OPTIONS.contains("klu") && SOLVER_OPTIONS.contains("klu"));
        assert_eq!(second, deck.replace(SOLVER_OPTIONS, WITNESS_OPTIONS).replace("solution first", "solution second"));
        let asked = leakage_deck("NAND2xp5_ASAP7_75t_R", &ports, &[], &inputs, &["Y".into()], &levels, &corner, Path::new("/m.pm"), Solution::Second, Some("klu itl1=500")).unwrap();
        assert_eq!(asked, second, "the second solution keeps its own solver");
    }

    fn inverter_point<'a>(ports: &'a [String], corner: &'a Corner, th: &'a Thresholds, slew: f64, load: f64, k: f64, refine: u32) -> ArcPoint<'a> {
        ArcPoint {
            cell: "INVx1_ASAP7_75t_R",
            ports,
            pin: "A",
            output: "Y",
            side: &[],
            positive: false,
            slew_ps: slew,
            load_ff: load,
            load_scale_ff: 0.72,
            k,
            nodeset: "",
            single_stage: true,
            limit_scale: 1.0,
            refine,
            corner,
            thresholds: th,
            model: Path::new("/m.pm"),
            options: None,
        }
    }

    #[test]
    fn breakpoints_end_between_steps() {
        let th = thresholds();
        let ports: Vec<String> = ["VSS", "VDD", "A", "Y"].iter().map(|s| s.to_string()).collect();
        // the last two: ramps whose pieces came out whole limits long when the limit was rounded to 1e-4 ps
        let cases = [
            (0.7, 1.0, 5.0, 0.72, true),
            (0.7, 1.0, 5.0, 46.08, true),
            (0.7, 1.0, 1280.0, 46.08, true),
            (0.35, 21.3, 426.0, 11.52, true),
            (0.9, 0.43, 2.15, 0.72, true),
            (0.7, 1.0, 40.0, 23.04, true),
            (0.9, 0.9034161644543599, 867.28, 0.72, false),
            (0.7, 1.0, 1280.0, 0.72, false),
            (0.7, 1.0, 5.0, 46.08, false),
        ];
        for ((vdd, k, slew, load, single_stage), limit_scale) in cases.into_iter().flat_map(|case| [(case, 1.0), (case, 2.0)]) {
            for refine in [0, 1] {
                let corner = Corner::new(Process::TT, vdd, -40.0).unwrap();
                let point = ArcPoint { single_stage, limit_scale, ..inverter_point(&ports, &corner, &th, slew, load, k, refine) };
                let w = window(&point);

                // each breakpoint of either run against the one before it
                for (ramp, t_stop) in [(w.ramp, w.t_stop_first), (w.fall_ramp, w.t_stop_second)] {
                    let mut breakpoints = vec![0.0, w.t_edge];
                    breakpoints.extend((1..=w.pieces).map(|i| w.t_edge + ramp * f64::from(i) / f64::from(w.pieces)));
                    breakpoints.push(end_time(&w, t_stop));
                    let printed: Vec<f64> = breakpoints.iter().map(|t| ps(*t).parse().unwrap()).collect();
                    let t_max: f64 = limit(w.t_max).parse().unwrap();
                    for pair in printed.windows(2) {
                        // a piece of up to one limit, within the rounding of its times
                        let steps = 2.0 * (pair[1] - pair[0]) / t_max;
                        if steps < 2.0 * 1.001 {
                            continue;
                        }
                        let off = (steps - steps.round()).abs();
                        assert!(off > 0.1, "{} ps and {} ps are {} limits of {} ps apart", pair[0], pair[1], steps / 2.0, w.t_max);
                    }
                }
                assert_eq!(w.pieces, 16 << refine);
                let rule = time_step_ps(edge_estimate_ps(slew, load, 0.72, k, single_stage), w.ramp, single_stage) * limit_scale / f64::from(1u32 << refine);
                assert!(w.t_max <= rule + 1e-7, "limit {} over the rule {rule}", w.t_max);
            }
        }
    }

    #[test]
    fn short_ramp_into_a_large_load_keeps_the_edge_limit() {
        let th = thresholds();
        let ports: Vec<String> = ["VSS", "VDD", "A", "Y"].iter().map(|s| s.to_string()).collect();
        let corner = Corner::new(Process::TT, 0.7, 25.0).unwrap();
        let w = window(&inverter_point(&ports, &corner, &th, 5.0, 46.08, 1.0, 0));
        let edge = edge_estimate_ps(5.0, 46.08, 0.72, 1.0, true);
        assert!((w.t_max - edge / 60.0).abs() < 1e-7);
        assert!(w.t_max > w.ramp);
        let point = inverter_point(&ports, &corner, &th, 5.0, 46.08, 1.0, 0);
        let behind = window(&ArcPoint { single_stage: false, ..point });
        assert!((behind.t_max - behind.ramp / 16.0).abs() < 1e-7);

        // the R flavour's twice the rule
        for (cell, scale) in [
            ("INVx1_ASAP7_75t_R", 1.0),
            ("NAND2xp5_ASAP7_75t_R", 1.0),
            ("OAI211xp5_ASAP7_75t_R", 1.0),
            ("BUFx2_ASAP7_75t_R", 2.0),
            ("A2O1A1Ixp33_ASAP7_75t_R", 1.0),
            ("AOI22xp5_ASAP7_75t_R", 1.0),
            ("XNOR2xp5_ASAP7_75t_R", 1.0),
            ("BUFx12_ASAP7_75t_R", 2.0),
            ("A2O1A1Ixp33_ASAP7_75t_L", 1.0),
            ("INVx1_ASAP7_75t_SL", 1.0),
        ] {
            assert_eq!(limit_scale(cell).unwrap(), scale, "{cell}");
        }
        assert!(limit_scale("INVx1_nokit").is_err());
        let point = inverter_point(&ports, &corner, &th, 5.0, 46.08, 1.0, 0);
        let doubled = window(&ArcPoint { limit_scale: 2.0, ..point });
        assert!((doubled.t_max - 2.0 * edge / 60.0).abs() < 1e-7);

        // a long ramp: whole pieces of the limit and a seventh
        let w = window(&inverter_point(&ports, &corner, &th, 1280.0, 0.72, 1.0, 0));
        let piece = w.ramp / 16.0;
        let limits = piece / w.t_max;
        assert!((limits - limits.floor() - 1.0 / 7.0).abs() < 1e-3, "{limits}");
        let half = window(&inverter_point(&ports, &corner, &th, 1280.0, 0.72, 1.0, 1));
        assert!((half.t_max / w.t_max - 0.5).abs() < 0.01);
    }

    #[test]
    fn input_rises_and_falls_in_straight_pieces() {
        let w = Window { t_edge: 20.0, ramp: 16.0, fall_ramp: 8.0, t_stop_first: 100.0, t_stop_second: 90.0, t_max: 1.0, pieces: 4 };
        assert_eq!(
            input_text(&w, true, 0.7),
            "0 0.000000 20.0000p 0.000000 24.0000p 0.175000 28.0000p 0.350000 32.0000p 0.525000 36.0000p 0.700000"
        );
        assert_eq!(
            input_text(&w, false, 0.7),
            "0 0.700000 20.0000e-12 0.700000 22.0000e-12 0.525000 24.0000e-12 0.350000 26.0000e-12 0.175000 28.0000e-12 0.000000"
        );
    }

    #[test]
    fn time_step_limits() {
        let edge = edge_estimate_ps(5.0, 0.36, 0.36, 1.0, true);
        assert!((edge - 8.5).abs() < 1e-9);
        assert!((edge_estimate_ps(5.0, 0.36, 0.36, 1.0, false) - 8.0).abs() < 1e-9);
        assert_eq!(time_step_ps(edge, 6.25, true), 0.2);
        assert!((time_step_ps(60.0, 400.0, true) - 1.0).abs() < 1e-9);
        assert!((time_step_ps(512.5, 6.25, true) - 512.5 / 60.0).abs() < 1e-9);
        assert_eq!(time_step_ps(0.0, 0.0, true), 0.2);

        // behind an inner stage: a ninetieth, and the ramp still bounds it
        assert!((time_step_ps(512.5, 12.5, false) - 0.78125).abs() < 1e-9);
        assert!((time_step_ps(90.0, 400.0, false) - 1.0).abs() < 1e-9);
        assert_eq!(time_step_ps(8.0, 1.0, false), 0.2);

        // no cap by supply: the edge sets the step at a slow corner
        let slow = edge_estimate_ps(320.0 * 20.0, 46.08, 0.72, 20.0, true);
        assert!((slow - (8.0 * 64.0 * 20.0 + 640.0)).abs() < 1e-9);
        assert!((time_step_ps(slow, 8000.0, true) - slow / 60.0).abs() < 1e-9);
        assert!((edge_estimate_ps(0.0, 1.0, 1.0, 0.5, true) - 4.0).abs() < 1e-9);
        assert!((edge_estimate_ps(831.0, 1.44, 0.72, 0.65, false) - 10.4).abs() < 1e-9);
    }
}
