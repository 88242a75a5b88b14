use std::collections::HashSet;

use anyhow::{Result, bail};
use serde::{Deserialize, Serialize};

use crate::netlist::{self, Cell, Channel};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Serialize, Deserialize)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Function {
    pub cell: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    /// truth[output][vector]; bit k of vector is inputs[k]
    pub truth: Vec<Vec<bool>>,
}

/// one single-input transition that flips an output, with the levels of the other inputs
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Arc {
    pub input: String,
    pub output: String,
    /// every other input with its level, in input order
    pub side: Vec<(String, bool)>,
    pub sense: Sense,
}

// switch-level evaluation

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Level {
    Zero,
    One,
    X,
}

struct Switch {
    channel: Channel,
    gate: usize,
    a: usize,
    b: usize,
}

/// which fixed levels a net reaches through conducting switches, not passing through fixed nets
fn reach(
    start: usize,
    switches: &[Switch],
    adjacency: &[Vec<usize>],
    level: &[Level],
    fixed: &[bool],
    maybe: bool,
) -> (bool, bool) {
    let conducts = |s: &Switch| match (s.channel, level[s.gate]) {
        (Channel::N, Level::One) | (Channel::P, Level::Zero) => true,
        (_, Level::X) => maybe,
        _ => false,
    };
    let (mut zero, mut one) = (false, false);
    let mut seen = vec![false; level.len()];
    let mut stack = vec![start];
    seen[start] = true;
    while let Some(n) = stack.pop() {
        for &k in &adjacency[n] {
            let s = &switches[k];
            if !conducts(s) {
                continue;
            }
            let other = if s.a == n { s.b } else { s.a };
            if seen[other] {
                continue;
            }
            seen[other] = true;
            if fixed[other] {
                match level[other] {
                    Level::Zero => zero = true,
                    Level::One => one = true,
                    Level::X => {}
                }
            } else {
                stack.push(other);
            }
        }
    }
    (zero, one)
}

fn vector_text(inputs: &[String], vector: usize) -> String {
    let parts: Vec<String> = inputs.iter().enumerate().map(|(k, n)| format!("{n}={}", (vector >> k) & 1)).collect();
    if parts.is_empty() { "(no inputs)".to_string() } else { parts.join(" ") }
}

/// the cell's switches over its nets, with resistors as shorts
struct Network {
    nets: std::collections::HashMap<String, usize>,
    count: usize,
    switches: Vec<Switch>,
    adjacency: Vec<Vec<usize>>,
    fixed: Vec<bool>,
    gates: HashSet<usize>,
    vdd: String,
    vss: String,
    inputs: Vec<String>,
    outputs: Vec<String>,
}

impl Network {
    fn new(cell: &Cell) -> Result<Network> {
        let (nets, count) = cell.nets();
        let (vdd, vss) = cell.supplies();
        let inputs = cell.inputs();
        let outputs = cell.outputs();
        let name = &cell.name;
        if !cell.ports.contains(&vdd) || !cell.ports.contains(&vss) || nets[&vdd] == nets[&vss] {
            bail!("{name}: cannot tell the supplies apart (VDD {vdd}, VSS {vss})");
        }
        if outputs.is_empty() {
            bail!("{name}: no output port (no port touches a drain or source)");
        }
        if inputs.len() > 16 {
            bail!("{name}: {} inputs is too many for a truth table", inputs.len());
        }
        let switches: Vec<Switch> = cell
            .devices
            .iter()
            .map(|d| Switch { channel: d.channel, gate: nets[&d.gate], a: nets[&d.drain], b: nets[&d.source] })
            .filter(|s| s.a != s.b)
            .collect();
        let mut adjacency = vec![Vec::new(); count];
        for (k, s) in switches.iter().enumerate() {
            adjacency[s.a].push(k);
            adjacency[s.b].push(k);
        }
        let gates: HashSet<usize> = switches.iter().map(|s| s.gate).collect();
        let mut fixed = vec![false; count];
        fixed[nets[&vdd]] = true;
        fixed[nets[&vss]] = true;
        for i in &inputs {
            fixed[nets[i]] = true;
        }
        Ok(Network { nets, count, switches, adjacency, fixed, gates, vdd, vss, inputs, outputs })
    }

    /// the input vector of a state that gives every input its level
    fn vector(&self, cell: &str, state: &[(String, bool)]) -> Result<usize> {
        let mut vector = 0;
        for (k, input) in self.inputs.iter().enumerate() {
            let Some((_, high)) = state.iter().find(|(pin, _)| pin == input) else {
                bail!("{cell}: input {input} has no level in the state");
            };
            if *high {
                vector |= 1 << k;
            }
        }
        Ok(vector)
    }

    /// every net's level under one input vector
    fn settle(&self, vector: usize) -> Vec<Level> {
        let count = self.count;
        let mut level = vec![Level::X; count];
        level[self.nets[&self.vdd]] = Level::One;
        level[self.nets[&self.vss]] = Level::Zero;
        for (k, i) in self.inputs.iter().enumerate() {
            level[self.nets[i]] = if (vector >> k) & 1 == 1 { Level::One } else { Level::Zero };
        }
        // levels only move from X to a value, so this settles within `count` rounds
        for _ in 0..=count {
            let mut next = level.clone();
            for n in (0..count).filter(|n| !self.fixed[*n]) {
                next[n] = match reach(n, &self.switches, &self.adjacency, &level, &self.fixed, true) {
                    (true, false) => Level::Zero,
                    (false, true) => Level::One,
                    _ => Level::X,
                };
            }
            if next == level {
                break;
            }
            level = next;
        }
        level
    }
}

/// Whether every transistor of the output's channel-connected group is gated by an input. An
/// output driven through an inner stage (a buffer, XNOR2xp5) switches in the time of its last
/// stage, whatever the input slew.
pub fn single_stage(cell: &Cell, output: &str) -> Result<bool> {
    let network = Network::new(cell)?;
    let Some(&start) = network.nets.get(output) else {
        bail!("{}: no output {output}", cell.name);
    };
    let inputs: HashSet<usize> = network.inputs.iter().map(|i| network.nets[i]).collect();
    let mut seen = vec![false; network.count];
    let mut stack = vec![start];
    seen[start] = true;
    while let Some(n) = stack.pop() {
        for &k in &network.adjacency[n] {
            let switch = &network.switches[k];
            if !inputs.contains(&switch.gate) {
                return Ok(false);
            }
            let other = if switch.a == n { switch.b } else { switch.a };
            if !seen[other] && !network.fixed[other] {
                seen[other] = true;
                stack.push(other);
            }
        }
    }
    Ok(true)
}

/// Devices in series on the shortest conducting path from the output to its rail under one input
/// state: the depth of the stack that holds the output there. Inner stages settle first, so a
/// buffer's output stage counts alone.
pub fn stack_depth(cell: &Cell, state: &[(String, bool)], output: &str) -> Result<usize> {
    let network = Network::new(cell)?;
    let vector = network.vector(&cell.name, state)?;
    let Some(&start) = network.nets.get(output) else {
        bail!("{}: no output {output}", cell.name);
    };
    let level = network.settle(vector);
    let rail = match level[start] {
        Level::One => network.nets[&network.vdd],
        Level::Zero => network.nets[&network.vss],
        Level::X => bail!("{}: output {output} has no level under {}", cell.name, vector_text(&network.inputs, vector)),
    };
    let conducts = |s: &Switch| matches!((s.channel, level[s.gate]), (Channel::N, Level::One) | (Channel::P, Level::Zero));

    // breadth first, so the first arrival at the rail is the shortest stack
    let mut depth = vec![usize::MAX; network.count];
    depth[start] = 0;
    let mut queue = std::collections::VecDeque::from([start]);
    while let Some(n) = queue.pop_front() {
        for &k in &network.adjacency[n] {
            let switch = &network.switches[k];
            if !conducts(switch) {
                continue;
            }
            let other = if switch.a == n { switch.b } else { switch.a };
            if other == rail {
                return Ok(depth[n] + 1);
            }
            if network.fixed[other] || depth[other] != usize::MAX {
                continue;
            }
            depth[other] = depth[n] + 1;
            queue.push_back(other);
        }
    }
    bail!("{}: no conducting path from {output} to its rail under {}", cell.name, vector_text(&network.inputs, vector))
}

/// The switch-level level of every net that is not a supply or an input, under one input state,
/// by net name. Nets that float or are driven both ways are left out.
pub fn node_levels(cell: &Cell, state: &[(String, bool)]) -> Result<Vec<(String, bool)>> {
    let network = Network::new(cell)?;
    let vector = network.vector(&cell.name, state)?;
    let level = network.settle(vector);
    let mut levels: Vec<(String, bool)> = network
        .nets
        .iter()
        .filter(|(_, n)| !network.fixed[**n])
        .filter_map(|(name, n)| match level[*n] {
            Level::One => Some((name.clone(), true)),
            Level::Zero => Some((name.clone(), false)),
            Level::X => None,
        })
        .collect();
    levels.sort();
    Ok(levels)
}

/// the cell's logic from its transistors: resistors short, nmos conducts on 1, pmos on 0
pub fn function(cell: &Cell) -> Result<Function> {
    let network = Network::new(cell)?;
    let Network { nets, count, switches, adjacency, fixed, gates, inputs, outputs, .. } = &network;
    let (nets, count) = (nets, *count);
    let name = &cell.name;
    let mut truth = vec![Vec::new(); outputs.len()];
    for vector in 0..1usize << inputs.len() {
        let level = network.settle(vector);
        let at = || format!("{name} at {}", vector_text(&inputs, vector));
        let unsettled = |level: &[Level]| {
            let n = (0..count).find(|n| gates.contains(n) && level[*n] == Level::X)?;
            let node = nets.iter().filter(|(_, v)| **v == n).map(|(k, _)| k.as_str()).min().unwrap_or("?");
            Some(format!("internal gate net {node} never settles"))
        };
        for (o, out) in outputs.iter().enumerate() {
            let n = nets[out];
            match level[n] {
                Level::One => truth[o].push(true),
                Level::Zero => truth[o].push(false),
                Level::X => {
                    let sure = reach(n, &switches, &adjacency, &level, &fixed, false);
                    let maybe = reach(n, &switches, &adjacency, &level, &fixed, true);
                    if sure == (true, true) {
                        bail!("{}: output {out} is driven both ways", at());
                    }
                    if maybe == (false, false) {
                        bail!("{}: output {out} floats", at());
                    }
                    bail!("{}: output {out} does not settle: {}", at(), unsettled(&level).unwrap_or_default());
                }
            }
        }
        if let Some(what) = unsettled(&level) {
            bail!("{}: {what}", at());
        }
    }
    Ok(Function { cell: cell.name.clone(), inputs: inputs.clone(), outputs: outputs.clone(), truth })
}

// arcs

/// every single-input transition that flips an output, once per sensitising side state
pub fn arcs(function: &Function) -> Vec<Arc> {
    let n = function.inputs.len();
    let mut found = Vec::new();
    for (o, output) in function.outputs.iter().enumerate() {
        for (i, input) in function.inputs.iter().enumerate() {
            let others: Vec<usize> = (0..n).filter(|k| *k != i).collect();
            // side states counted with the first other input as the most significant bit
            for s in 0..1usize << others.len() {
                let mut vector = 0;
                let mut side = Vec::new();
                for (j, &k) in others.iter().enumerate() {
                    let bit = (s >> (others.len() - 1 - j)) & 1 == 1;
                    if bit {
                        vector |= 1 << k;
                    }
                    side.push((function.inputs[k].clone(), bit));
                }
                let low = function.eval(o, vector);
                let high = function.eval(o, vector | 1 << i);
                if low != high {
                    let sense = if high { Sense::PositiveUnate } else { Sense::NegativeUnate };
                    found.push(Arc { input: input.clone(), output: output.clone(), side, sense });
                }
            }
        }
    }
    found
}

/// the sense of the default (state-independent) arc: NonUnate when side states disagree or there is no arc
pub fn default_sense(arcs: &[Arc], input: &str, output: &str) -> Sense {
    let senses: HashSet<Sense> =
        arcs.iter().filter(|a| a.input == input && a.output == output).map(|a| a.sense).collect();
    match (senses.len(), senses.iter().next()) {
        (1, Some(s)) => *s,
        _ => Sense::NonUnate,
    }
}

/// Liberty `when`: "A2 & !B1 & !B2"
pub fn when(side: &[(String, bool)]) -> String {
    side.iter().map(|(n, v)| if *v { n.clone() } else { format!("!{n}") }).collect::<Vec<_>>().join(" & ")
}

/// SDF COND: "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0"
pub fn sdf_cond(side: &[(String, bool)]) -> String {
    side.iter().map(|(n, v)| format!("{n} == 1'b{}", *v as u8)).collect::<Vec<_>>().join(" && ")
}

// minimal sum of products

/// a product term: `mask` says which inputs appear, `bits` their levels
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
struct Cube {
    mask: usize,
    bits: usize,
}

impl Cube {
    fn covers(&self, vector: usize) -> bool {
        vector & self.mask == self.bits
    }
    fn literals(&self) -> u32 {
        self.mask.count_ones()
    }
}

/// Quine-McCluskey prime implicants, then the cover with the fewest literals (then terms)
fn minimal_cover(n: usize, on: &[usize]) -> Vec<Cube> {
    let full = (1usize << n) - 1;
    let mut primes: Vec<Cube> = Vec::new();
    let mut level: Vec<Cube> = on.iter().map(|&v| Cube { mask: full, bits: v }).collect();
    while !level.is_empty() {
        let mut merged = vec![false; level.len()];
        let mut next: Vec<Cube> = Vec::new();
        for a in 0..level.len() {
            for b in a + 1..level.len() {
                let (x, y) = (level[a], level[b]);
                let diff = x.bits ^ y.bits;
                if x.mask == y.mask && diff.count_ones() == 1 {
                    merged[a] = true;
                    merged[b] = true;
                    let c = Cube { mask: x.mask & !diff, bits: x.bits & !diff };
                    if !next.contains(&c) {
                        next.push(c);
                    }
                }
            }
        }
        for (k, c) in level.iter().enumerate() {
            if !merged[k] && !primes.contains(c) {
                primes.push(*c);
            }
        }
        level = next;
    }
    // essential primes first, then an exhaustive search over the rest (greedy if too many)
    let mut chosen: Vec<Cube> = Vec::new();
    for &v in on {
        let covering: Vec<&Cube> = primes.iter().filter(|p| p.covers(v)).collect();
        if covering.len() == 1 && !chosen.contains(covering[0]) {
            chosen.push(*covering[0]);
        }
    }
    let left: Vec<usize> = on.iter().copied().filter(|v| !chosen.iter().any(|c| c.covers(*v))).collect();
    let rest: Vec<Cube> = primes.iter().copied().filter(|p| !chosen.contains(p)).collect();
    if !left.is_empty() {
        if rest.len() <= 16 {
            let mut best: Option<(u32, u32, usize)> = None;
            for subset in 1usize..1 << rest.len() {
                let picked = (0..rest.len()).filter(|k| (subset >> k) & 1 == 1);
                if !left.iter().all(|v| picked.clone().any(|k| rest[k].covers(*v))) {
                    continue;
                }
                let cost = (picked.clone().map(|k| rest[k].literals()).sum::<u32>(), subset.count_ones(), subset);
                if best.is_none_or(|b| (cost.0, cost.1) < (b.0, b.1)) {
                    best = Some(cost);
                }
            }
            let subset = best.map(|b| b.2).unwrap_or(0);
            chosen.extend((0..rest.len()).filter(|k| (subset >> k) & 1 == 1).map(|k| rest[k]));
        } else {
            let mut left = left;
            while !left.is_empty() {
                let best = *rest.iter().max_by_key(|p| left.iter().filter(|v| p.covers(**v)).count()).unwrap();
                left.retain(|v| !best.covers(*v));
                chosen.push(best);
            }
        }
    }
    // terms in input order: by the list of inputs they use, then by level
    let key = |c: &Cube| -> Vec<(usize, bool)> {
        (0..n).filter(|k| (c.mask >> k) & 1 == 1).map(|k| (k, (c.bits >> k) & 1 == 0)).collect()
    };
    chosen.sort_by_key(key);
    chosen
}

fn sop_text(inputs: &[String], cubes: &[Cube]) -> String {
    let term = |c: &Cube| -> String {
        let lits: Vec<String> = (0..inputs.len())
            .filter(|k| (c.mask >> k) & 1 == 1)
            .map(|k| if (c.bits >> k) & 1 == 1 { inputs[k].clone() } else { format!("!{}", inputs[k]) })
            .collect();
        lits.join(" * ")
    };
    if cubes.len() == 1 {
        return term(&cubes[0]);
    }
    cubes
        .iter()
        .map(|c| if c.literals() > 1 { format!("({})", term(c)) } else { term(c) })
        .collect::<Vec<_>>()
        .join(" + ")
}

impl Function {
    pub fn eval(&self, output: usize, vector: usize) -> bool {
        self.truth[output][vector]
    }

    /// a minimal sum of products in Liberty syntax; the complemented form `!(...)` when it has fewer literals
    pub fn liberty_expression(&self, output: usize) -> String {
        let n = self.inputs.len();
        let on: Vec<usize> = (0..1usize << n).filter(|v| self.eval(output, *v)).collect();
        let off: Vec<usize> = (0..1usize << n).filter(|v| !self.eval(output, *v)).collect();
        if off.is_empty() {
            return "1".to_string();
        }
        if on.is_empty() {
            return "0".to_string();
        }
        let direct = minimal_cover(n, &on);
        let inverse = minimal_cover(n, &off);
        let cost = |c: &[Cube]| c.iter().map(Cube::literals).sum::<u32>();
        if cost(&inverse) < cost(&direct) {
            let inner = sop_text(&self.inputs, &inverse);
            if inverse.len() == 1 && inverse[0].literals() == 1 && !inner.starts_with('!') {
                format!("!{inner}")
            } else {
                format!("!({inner})")
            }
        } else {
            sop_text(&self.inputs, &direct)
        }
    }
}

// report

/// what `shard arcs CELL [--json]` prints
pub fn arcs_report(cell: &str, json: bool) -> Result<String> {
    let netlist = netlist::load(cell)?;
    let function = function(&netlist)?;
    let arcs = arcs(&function);
    let q = |s: &str| serde_json::to_string(s).unwrap_or_default();
    let mut out = String::new();
    if json {
        let list = |v: &[String]| v.iter().map(|s| q(s)).collect::<Vec<_>>().join(", ");
        out += &format!("{{\n  \"cell\": {},\n", q(&function.cell));
        out += &format!("  \"inputs\": [{}],\n", list(&function.inputs));
        out += &format!("  \"outputs\": [{}],\n", list(&function.outputs));
        let funcs: Vec<String> = (0..function.outputs.len())
            .map(|o| format!("{}: {}", q(&function.outputs[o]), q(&function.liberty_expression(o))))
            .collect();
        out += &format!("  \"function\": {{{}}},\n  \"arcs\": [", funcs.join(", "));
        let items: Vec<String> = arcs
            .iter()
            .map(|a| {
                let side: Vec<String> = a.side.iter().map(|(n, v)| format!("{}: {}", q(n), *v as u8)).collect();
                format!(
                    "\n    {{\"input\": {}, \"output\": {}, \"side\": {{{}}}, \"sense\": {}}}",
                    q(&a.input),
                    q(&a.output),
                    side.join(", "),
                    q(a.sense.liberty())
                )
            })
            .collect();
        out += &items.join(",");
        out += if items.is_empty() { "]\n}\n" } else { "\n  ]\n}\n" };
    } else {
        out += &format!("cell {}\n", function.cell);
        out += format!("inputs {}", function.inputs.join(" ")).trim_end();
        out += &format!("\noutputs {}\n", function.outputs.join(" "));
        for (o, name) in function.outputs.iter().enumerate() {
            out += &format!("{name} = {}\n", function.liberty_expression(o));
        }
        for a in &arcs {
            let side: Vec<String> = a.side.iter().map(|(n, v)| format!("{n}={}", *v as u8)).collect();
            out += format!("{} -> {}  {}  {}", a.input, a.output, a.sense.liberty(), side.join(" ")).trim_end();
            out.push('\n');
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(inputs: &[&str], f: impl Fn(usize) -> bool) -> Function {
        Function {
            cell: "T".to_string(),
            inputs: inputs.iter().map(|s| s.to_string()).collect(),
            outputs: vec!["Y".to_string()],
            truth: vec![(0..1usize << inputs.len()).map(f).collect()],
        }
    }

    #[test]
    fn expressions() {
        let bit = |v: usize, k: usize| (v >> k) & 1 == 1;
        assert_eq!(table(&["A"], |v| !bit(v, 0)).liberty_expression(0), "!A");
        assert_eq!(table(&["A"], |v| bit(v, 0)).liberty_expression(0), "A");
        assert_eq!(table(&["A", "B"], |v| !(bit(v, 0) && bit(v, 1))).liberty_expression(0), "!A + !B");
        let aoi22 = table(&["A1", "A2", "B2", "B1"], |v| !(bit(v, 0) && bit(v, 1) || bit(v, 2) && bit(v, 3)));
        assert_eq!(aoi22.liberty_expression(0), "!((A1 * A2) + (B2 * B1))");
        let a2o1a1i = table(&["A1", "A2", "B", "C"], |v| !((bit(v, 0) && bit(v, 1) || bit(v, 2)) && bit(v, 3)));
        assert_eq!(a2o1a1i.liberty_expression(0), "(!A1 * !B) + (!A2 * !B) + !C");
        let xnor = table(&["A", "B"], |v| bit(v, 0) == bit(v, 1));
        assert_eq!(xnor.liberty_expression(0), "(A * B) + (!A * !B)");
        assert_eq!(table(&["A"], |_| true).liberty_expression(0), "1");
    }

    #[test]
    fn arcs_and_senses() {
        let bit = |v: usize, k: usize| (v >> k) & 1 == 1;
        let xnor = table(&["A", "B"], |v| bit(v, 0) == bit(v, 1));
        let list = arcs(&xnor);
        assert_eq!(list.len(), 4);
        assert_eq!(default_sense(&list, "A", "Y"), Sense::NonUnate);
        let nand = table(&["A", "B"], |v| !(bit(v, 0) && bit(v, 1)));
        let list = arcs(&nand);
        assert_eq!(list.len(), 2);
        assert_eq!(list[0].side, [("B".to_string(), true)]);
        assert_eq!(default_sense(&list, "A", "Y"), Sense::NegativeUnate);
        let side = vec![("A2".to_string(), true), ("B1".to_string(), false), ("B2".to_string(), false)];
        assert_eq!(when(&side), "A2 & !B1 & !B2");
        assert_eq!(sdf_cond(&side), "A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0");
    }

    #[test]
    fn tiny_inverter_function() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/tiny.sp");
        let cell = netlist::read_cell(&path, "TINYINV").unwrap();
        let f = function(&cell).unwrap();
        assert_eq!(f.truth, [[true, false]]);
    }

    #[test]
    fn bad_logic_is_reported() {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/badlogic.sp");
        for (cell, what) in [
            ("FLOATY", "FLOATY at A=0: output Y floats"),
            ("FIGHT", "FIGHT at A=0: output Y is driven both ways"),
            ("RING", "never settles"),
        ] {
            let c = netlist::read_cell(&path, cell).unwrap();
            let err = format!("{:#}", function(&c).unwrap_err());
            assert!(err.contains(what), "{cell}: {err}");
        }
    }
}
