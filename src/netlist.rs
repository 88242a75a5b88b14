use std::collections::{HashMap, HashSet};
use std::path::Path;

use anyhow::{Context, Result, bail};
use nom::branch::alt;
use nom::bytes::complete::{tag_no_case, take_while1};
use nom::character::complete::{char, one_of, space0, space1};
use nom::combinator::{all_consuming, map, opt};
use nom::multi::separated_list1;
use nom::number::complete::recognize_float;
use nom::sequence::{delimited, pair, separated_pair};
use nom::{IResult, Parser};

use crate::kit;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Channel {
    N,
    P,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub channel: Channel,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    /// instance parameters as written, W and every `$...` field dropped (L and nfin kept)
    pub params: Vec<(String, String)>,
}

/// a resistor (ohms) or a capacitor (farads)
#[derive(Clone, Debug, PartialEq)]
pub struct Passive {
    pub name: String,
    pub a: String,
    pub b: String,
    pub value: f64,
}

/// one cell, flattened: node names are unique (case-insensitively) and made of [A-Za-z0-9_]
#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub resistors: Vec<Passive>,
    pub capacitors: Vec<Passive>,
}

// tokens (nom)

#[derive(Clone, Debug, PartialEq)]
enum Tok<'a> {
    Word(&'a str),
    Param(&'a str, &'a str),
}

fn word(i: &str) -> IResult<&str, &str> {
    take_while1(|c: char| !c.is_whitespace() && c != '=').parse(i)
}

fn token(i: &str) -> IResult<&str, Tok<'_>> {
    alt((map(separated_pair(word, char('='), word), |(k, v)| Tok::Param(k, v)), map(word, Tok::Word))).parse(i)
}

fn tokens(i: &str) -> IResult<&str, Vec<Tok<'_>>> {
    all_consuming(delimited(space0, separated_list1(space1, token), space0)).parse(i)
}

/// a SPICE number with an optional scale suffix: `0.0093f`, `1e-05`, `10.36`, `2meg`
fn number(i: &str) -> IResult<&str, f64> {
    let suffix = alt((
        map(tag_no_case("meg"), |_| 6),
        map(one_of("tTgGkKmMuUnNpPfFaA"), |c: char| match c.to_ascii_lowercase() {
            't' => 12,
            'g' => 9,
            'k' => 3,
            'm' => -3,
            'u' => -6,
            'n' => -9,
            'p' => -12,
            'f' => -15,
            _ => -18,
        }),
    ));
    let (rest, (mantissa, exp)) = all_consuming(pair(recognize_float, opt(suffix))).parse(i)?;
    // scale in decimal so that 0.00115785f reads as 1.15785e-18 exactly as written
    let value = match exp {
        Some(e) if !mantissa.contains(['e', 'E']) => format!("{mantissa}e{e}").parse::<f64>(),
        Some(e) => mantissa.parse::<f64>().map(|v| v * 10f64.powi(e)),
        None => mantissa.parse::<f64>(),
    };
    match value {
        Ok(v) => Ok((rest, v)),
        Err(_) => Err(nom::Err::Error(nom::error::Error::new(i, nom::error::ErrorKind::Float))),
    }
}

impl Device {
    /// the name in the ngspice copy, where an OSDI device must start with N
    pub fn instance_name(&self) -> String {
        if self.name.starts_with(['N', 'n']) { self.name.clone() } else { format!("N{}", self.name) }
    }
}

pub fn parse_number(text: &str) -> Option<f64> {
    number(text).ok().map(|(_, v)| v)
}

// blocks

/// a logical line (continuations joined) with the number of its first physical line
struct Logical {
    line: usize,
    text: String,
}

struct Element {
    line: usize,
    words: Vec<String>,
    params: Vec<(String, String)>,
}

struct Block {
    name: String,
    line: usize,
    ports: Vec<String>,
    elements: Vec<Element>,
}

fn is_dot(line: &str, keyword: &str) -> bool {
    let t = line.trim_start();
    t.len() >= keyword.len()
        && t[..keyword.len()].eq_ignore_ascii_case(keyword)
        && t[keyword.len()..].chars().next().is_none_or(char::is_whitespace)
}

/// lowercase name of every `.subckt` in the file with the index of its line
fn index(lines: &[&str]) -> HashMap<String, usize> {
    let mut found = HashMap::new();
    for (n, line) in lines.iter().enumerate() {
        if line.starts_with('.')
            && is_dot(line, ".subckt")
            && let Some(name) = line.split_whitespace().nth(1)
        {
            found.entry(name.to_ascii_lowercase()).or_insert(n);
        }
    }
    found
}

/// parse the `.subckt` starting at line index `start` up to its `.ends`
fn read_block(file: &str, lines: &[&str], start: usize) -> Result<Block> {
    let mut logical: Vec<Logical> = Vec::new();
    let mut ended = false;
    for (n, raw) in lines.iter().enumerate().skip(start) {
        let line = raw.trim_end();
        let t = line.trim_start();
        if t.is_empty() || t.starts_with('*') {
            continue;
        }
        if let Some(rest) = t.strip_prefix('+') {
            let last = logical.last_mut().with_context(|| format!("{file}:{}: continuation without a line", n + 1))?;
            last.text.push(' ');
            last.text.push_str(rest);
            continue;
        }
        if n > start && is_dot(t, ".subckt") {
            bail!(
                "{file}:{}: .subckt {} is not terminated: another .subckt starts at line {} before .ends",
                start + 1,
                lines[start].split_whitespace().nth(1).unwrap_or("?"),
                n + 1
            );
        }
        if is_dot(t, ".ends") {
            ended = true;
            break;
        }
        logical.push(Logical { line: n + 1, text: t.to_string() });
    }
    let name = lines[start].split_whitespace().nth(1).unwrap_or("?").to_string();
    if !ended {
        bail!("{file}:{}: .subckt {name} is not terminated by .ends before the end of the file", start + 1);
    }
    let mut elements = Vec::new();
    for l in &logical {
        // `$` starts an inline comment (Calibre's $X=.. $Y=.. coordinates)
        let text = match l.text.find(" $").or_else(|| l.text.find("\t$")) {
            Some(at) => &l.text[..at],
            None => &l.text,
        };
        let (_, toks) = tokens(text).map_err(|_| anyhow::anyhow!("{file}:{}: cannot read '{}'", l.line, l.text))?;
        let mut words = Vec::new();
        let mut params = Vec::new();
        for tok in toks {
            match tok {
                Tok::Word(w) if params.is_empty() => words.push(w.to_string()),
                Tok::Word(w) => bail!("{file}:{}: '{w}' after the parameters in '{}'", l.line, l.text),
                Tok::Param(k, v) => params.push((k.to_string(), v.to_string())),
            }
        }
        if words.is_empty() {
            bail!("{file}:{}: '{}' does not start with an element name", l.line, l.text);
        }
        elements.push(Element { line: l.line, words, params });
    }
    let header = elements.remove(0);
    if header.words.len() < 2 {
        bail!("{file}:{}: .subckt without a name", header.line);
    }
    let ports = header.words[2..].to_vec();
    let mut seen = HashSet::new();
    for p in &ports {
        if !seen.insert(p.to_ascii_lowercase()) {
            bail!("{file}:{}: port {p} appears twice on .subckt {name}", header.line);
        }
    }
    Ok(Block { name, line: header.line, ports, elements })
}

// flattening

fn sanitise(text: &str) -> String {
    let s: String = text.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c } else { '_' }).collect();
    if s.is_empty() { "_".to_string() } else { s }
}

struct Flat<'a> {
    file: &'a str,
    lines: &'a [&'a str],
    index: HashMap<String, usize>,
    used: HashSet<String>,
    cell: Cell,
}

impl Flat<'_> {
    /// a fresh name, unique case-insensitively
    fn fresh(&mut self, wanted: &str) -> String {
        let base = sanitise(wanted);
        let mut name = base.clone();
        let mut k = 1;
        while !self.used.insert(name.to_ascii_lowercase()) {
            name = format!("{base}_{k}");
            k += 1;
        }
        name
    }

    /// expand `block`; `formals` maps its lowercase port names to outer node names
    fn expand(&mut self, block: &Block, formals: &HashMap<String, String>, prefix: &str, depth: usize) -> Result<()> {
        let file = self.file;
        let mut locals: HashMap<String, String> = HashMap::new();
        let mut node = |flat: &mut Self, local: &str| -> String {
            let key = local.to_ascii_lowercase();
            if let Some(outer) = formals.get(&key) {
                return outer.clone();
            }
            if let Some(name) = locals.get(&key) {
                return name.clone();
            }
            let name = flat.fresh(&format!("{prefix}{local}"));
            locals.insert(key, name.clone());
            name
        };
        for e in &block.elements {
            let (line, w) = (e.line, &e.words);
            let kind = w[0].chars().next().unwrap_or(' ').to_ascii_lowercase();
            let name = if prefix.is_empty() {
                self.fresh(&w[0])
            } else {
                let (head, tail) = w[0].split_at(w[0].chars().next().map_or(0, char::len_utf8));
                self.fresh(&format!("{head}_{prefix}{tail}"))
            };
            match kind {
                // a MOSFET, or the same written as an OSDI instance as signoff writes it
                'm' | 'n' => {
                    if w.len() != 6 {
                        bail!(
                            "{file}:{line}: device {} has {} fields, expected drain gate source bulk model",
                            w[0],
                            w.len() - 1
                        );
                    }
                    let model = w[5].clone();
                    let lower = model.to_ascii_lowercase();
                    let channel = if lower.starts_with("nmos") || lower.starts_with("nfet") {
                        Channel::N
                    } else if lower.starts_with("pmos") || lower.starts_with("pfet") {
                        Channel::P
                    } else {
                        bail!("{file}:{line}: device {} has model {model}, neither nmos nor pmos", w[0]);
                    };
                    let params = e
                        .params
                        .iter()
                        .filter(|(k, _)| !k.starts_with('$') && !k.eq_ignore_ascii_case("w"))
                        .cloned()
                        .collect();
                    let device = Device {
                        name,
                        channel,
                        drain: node(self, &w[1]),
                        gate: node(self, &w[2]),
                        source: node(self, &w[3]),
                        bulk: node(self, &w[4]),
                        model,
                        params,
                    };
                    self.cell.devices.push(device);
                }
                'r' | 'c' => {
                    if w.len() != 4 {
                        bail!("{file}:{line}: {} has {} fields, expected two nodes and a value", w[0], w.len() - 1);
                    }
                    let value = parse_number(&w[3])
                        .with_context(|| format!("{file}:{line}: {} has value '{}', not a number", w[0], w[3]))?;
                    let passive = Passive { name, a: node(self, &w[1]), b: node(self, &w[2]), value };
                    if kind == 'r' {
                        self.cell.resistors.push(passive);
                    } else {
                        self.cell.capacitors.push(passive);
                    }
                }
                'x' => {
                    if w.len() < 3 {
                        bail!("{file}:{line}: instance {} needs nodes and a subckt name", w[0]);
                    }
                    let sub_name = &w[w.len() - 1];
                    let start = *self.index.get(&sub_name.to_ascii_lowercase()).with_context(|| {
                        format!(
                            "{file}:{line}: instance {} uses subckt {sub_name}, which the file does not define",
                            w[0]
                        )
                    })?;
                    if depth > 8 {
                        bail!("{file}:{line}: subckt {sub_name} nests too deeply");
                    }
                    let sub = read_block(file, self.lines, start)?;
                    let actuals = &w[1..w.len() - 1];
                    if actuals.len() != sub.ports.len() {
                        bail!(
                            "{file}:{line}: instance {} gives {} nodes, subckt {sub_name} (line {}) has {} ports",
                            w[0],
                            actuals.len(),
                            sub.line,
                            sub.ports.len()
                        );
                    }
                    let map: HashMap<String, String> =
                        sub.ports.iter().zip(actuals).map(|(f, a)| (f.to_ascii_lowercase(), node(self, a))).collect();
                    let net = w[0].rsplit('%').next().unwrap_or(&w[0]);
                    let inner = format!("{prefix}PM_{}_", sanitise(net));
                    self.expand(&sub, &map, &inner, depth + 1)?;
                }
                _ => bail!("{file}:{line}: unsupported element '{}'", w[0]),
            }
        }
        Ok(())
    }
}

/// every cell of a kit netlist, parasitic subcircuits left out
pub fn cell_names(path: &Path) -> Result<Vec<String>> {
    let text = kit::read_text(path)?;
    let mut names = Vec::new();
    for line in text.lines() {
        if line.starts_with('.')
            && is_dot(line, ".subckt")
            && let Some(name) = line.split_whitespace().nth(1)
            && !name.starts_with("PM_")
        {
            names.push(name.to_string());
        }
    }
    Ok(names)
}

/// read one cell of an extracted `.sp` file and flatten its parasitic subcircuits
pub fn read_cell(path: &Path, cell: &str) -> Result<Cell> {
    let text = kit::read_text(path)?;
    let file = path.display().to_string();
    let lines: Vec<&str> = text.lines().collect();
    let index = index(&lines);
    let start =
        *index.get(&cell.to_ascii_lowercase()).with_context(|| format!("{file}: no .subckt {cell} in this netlist"))?;
    let top = read_block(&file, &lines, start)?;
    let mut flat = Flat {
        file: &file,
        lines: &lines,
        index,
        used: HashSet::new(),
        cell: Cell {
            name: top.name.clone(),
            ports: Vec::new(),
            devices: Vec::new(),
            resistors: Vec::new(),
            capacitors: Vec::new(),
        },
    };
    let mut formals = HashMap::new();
    for p in &top.ports {
        let name = sanitise(p);
        if name != *p || !flat.used.insert(name.to_ascii_lowercase()) {
            bail!("{file}:{}: port '{p}' is not a plain name", top.line);
        }
        formals.insert(p.to_ascii_lowercase(), p.clone());
    }
    flat.cell.ports = top.ports.clone();
    flat.expand(&top, &formals, "", 0)?;
    if flat.cell.devices.is_empty() {
        bail!("{file}:{}: .subckt {cell} has no transistors", top.line);
    }
    Ok(flat.cell)
}

/// a kit cell by name: flavour from the suffix, the matching extracted netlist
pub fn load(cell: &str) -> Result<Cell> {
    let flavour = kit::Flavour::of_cell(cell)?;
    let path = kit::netlist_path(flavour)?;
    read_cell(&path, cell)
}

// cell queries

/// Least resistance of the leakage and PPA netlists, in ohms. The kit's 1e-5 ohm and 0.031 ohm
/// resistors leave the operating point of a state that leaks a few picoamperes to the solver:
/// A2O1A1Ixp33_R with every input high at 0.454 V, -12.7 C gave a device sum of 1.546 pW under
/// KLU and 1.970 pW without it, and 2.016 pW once they were raised to 0.05 ohm. With BUFx2_R as
/// both PPA driver and cell every operating point failed in NaN until they were raised. The
/// transients keep the kit's values, which signoff simulates.
pub const RESISTANCE_FLOOR_OHMS: f64 = 0.05;

impl Cell {
    /// The same circuit, whatever the elements are named: ports in order, and every device,
    /// resistor and capacitor with its nets, model and values, parameter names in any case.
    pub fn same_circuit(&self, other: &Cell) -> bool {
        let devices = |cell: &Cell| {
            let mut list: Vec<String> = cell
                .devices
                .iter()
                .map(|d| {
                    let mut params: Vec<String> = d.params.iter().map(|(k, v)| format!("{}={}", k.to_ascii_lowercase(), parse_number(v).map_or(v.clone(), |x| format!("{x:e}")))).collect();
                    params.sort();
                    format!("{:?} {} {} {} {} {} {}", d.channel, d.drain, d.gate, d.source, d.bulk, d.model.to_ascii_lowercase(), params.join(" "))
                })
                .collect();
            list.sort();
            list
        };
        let passives = |list: &[Passive]| {
            let mut all: Vec<String> = list.iter().map(|p| format!("{} {} {:e}", p.a, p.b, p.value)).collect();
            all.sort();
            all
        };
        self.ports == other.ports
            && devices(self) == devices(other)
            && passives(&self.resistors) == passives(&other.resistors)
            && passives(&self.capacitors) == passives(&other.capacitors)
    }

    /// the cell with every resistance below `least` raised to it
    pub fn with_resistance_floor(&self, least: f64) -> Cell {
        let mut cell = self.clone();
        for resistor in &mut cell.resistors {
            resistor.value = resistor.value.max(least);
        }
        cell
    }

    /// nets after shorting every resistor: node name -> net index (ports get the first indices)
    pub fn nets(&self) -> (HashMap<String, usize>, usize) {
        let mut id: HashMap<String, usize> = HashMap::new();
        let mut parent: Vec<usize> = Vec::new();
        let add = |name: &str, id: &mut HashMap<String, usize>, parent: &mut Vec<usize>| -> usize {
            *id.entry(name.to_string()).or_insert_with(|| {
                parent.push(parent.len());
                parent.len() - 1
            })
        };
        for p in &self.ports {
            add(p, &mut id, &mut parent);
        }
        for d in &self.devices {
            for n in [&d.drain, &d.gate, &d.source, &d.bulk] {
                add(n, &mut id, &mut parent);
            }
        }
        for c in &self.capacitors {
            add(&c.a, &mut id, &mut parent);
            add(&c.b, &mut id, &mut parent);
        }
        fn root(parent: &mut [usize], mut x: usize) -> usize {
            while parent[x] != x {
                parent[x] = parent[parent[x]];
                x = parent[x];
            }
            x
        }
        for r in &self.resistors {
            let a = add(&r.a, &mut id, &mut parent);
            let b = add(&r.b, &mut id, &mut parent);
            let (ra, rb) = (root(&mut parent, a), root(&mut parent, b));
            // keep the smaller root so that ports stay representatives
            parent[ra.max(rb)] = ra.min(rb);
        }
        let mut dense: HashMap<usize, usize> = HashMap::new();
        let mut order: Vec<(usize, String)> = id.iter().map(|(k, v)| (*v, k.clone())).collect();
        order.sort();
        let mut out = HashMap::new();
        for (v, name) in order {
            let r = root(&mut parent, v);
            let next = dense.len();
            let d = *dense.entry(r).or_insert(next);
            out.insert(name, d);
        }
        (out, dense.len())
    }

    /// (VDD, VSS) port names as written: the ports on the pmos and nmos bulks, else by name
    pub fn supplies(&self) -> (String, String) {
        let (nets, _) = self.nets();
        let find = |channel: Channel, fallback: &str| -> String {
            let bulk = self.devices.iter().find(|d| d.channel == channel).map(|d| nets[&d.bulk]);
            self.ports
                .iter()
                .find(|p| bulk.is_some() && Some(nets[*p]) == bulk)
                .or_else(|| self.ports.iter().find(|p| p.eq_ignore_ascii_case(fallback)))
                .cloned()
                .unwrap_or_else(|| fallback.to_string())
        };
        (find(Channel::P, "VDD"), find(Channel::N, "VSS"))
    }

    fn signal_ports(&self) -> (Vec<String>, Vec<String>) {
        let (nets, _) = self.nets();
        let (vdd, vss) = self.supplies();
        let mut gates = HashSet::new();
        let mut channels = HashSet::new();
        for d in &self.devices {
            gates.insert(nets[&d.gate]);
            channels.insert(nets[&d.drain]);
            channels.insert(nets[&d.source]);
        }
        let (mut inputs, mut outputs) = (Vec::new(), Vec::new());
        for p in self.ports.iter().filter(|p| **p != vdd && **p != vss) {
            let n = nets[p];
            if channels.contains(&n) {
                outputs.push(p.clone());
            } else if gates.contains(&n) {
                inputs.push(p.clone());
            }
        }
        (inputs, outputs)
    }

    /// signal ports touching only transistor gates, in `.subckt` port order
    pub fn inputs(&self) -> Vec<String> {
        self.signal_ports().0
    }

    /// signal ports touching a transistor drain or source, in `.subckt` port order
    pub fn outputs(&self) -> Vec<String> {
        self.signal_ports().1
    }

    /// one flat `.subckt` for ngspice: devices renamed to start with N (OSDI instances), no W or `$` fields
    pub fn ngspice_text(&self) -> String {
        let mut s = format!(".subckt {} {}\n", self.name, self.ports.join(" "));
        for d in &self.devices {
            let name = d.instance_name();
            s += &format!("{name} {} {} {} {} {}", d.drain, d.gate, d.source, d.bulk, d.model);
            for (k, v) in &d.params {
                s += &format!(" {k}={v}");
            }
            s.push('\n');
        }
        for r in &self.resistors {
            s += &format!("{} {} {} {:e}\n", r.name, r.a, r.b, r.value);
        }
        for c in &self.capacitors {
            s += &format!("{} {} {} {:e}\n", c.name, c.a, c.b, c.value);
        }
        s += ".ends\n";
        s
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers() {
        assert_eq!(parse_number("10.36"), Some(10.36));
        assert!((parse_number("0.0093f").unwrap() - 9.3e-18).abs() < 1e-30);
        assert_eq!(parse_number("1e-05"), Some(1e-5));
        assert_eq!(parse_number("3.40073e-20"), Some(3.40073e-20));
        assert_eq!(parse_number("2meg"), Some(2e6));
        assert_eq!(parse_number("1.5k"), Some(1500.0));
        assert_eq!(parse_number("abc"), None);
        assert_eq!(parse_number("1x"), None);
    }

    #[test]
    fn token_forms() {
        let (_, t) = tokens("M0 d g s b nmos_rvt L=2e-08 W=8.1e-08").unwrap();
        assert_eq!(t[0], Tok::Word("M0"));
        assert_eq!(t[6], Tok::Param("L", "2e-08"));
        assert_eq!(t.len(), 8);
    }

    fn case(name: &str) -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    #[test]
    fn flattens_tiny_inverter() {
        let cell = read_cell(&case("tiny.sp"), "TINYINV").unwrap();
        assert_eq!(cell.ports, ["VSS", "VDD", "A", "Y"]);
        assert_eq!(cell.devices.len(), 2);
        let m0 = &cell.devices[0];
        assert_eq!(m0.channel, Channel::N);
        assert_eq!(m0.source, "VSS");
        assert_eq!(m0.params, [("L".to_string(), "2e-08".to_string()), ("nfin".to_string(), "3".to_string())]);
        // lower-case vss inside the PM subckt is the VSS port
        assert!(cell.capacitors.iter().any(|c| c.b == "VSS" && (c.value - 9.3e-18).abs() < 1e-30));
        assert!(cell.capacitors.iter().any(|c| c.name == "cc_1"));
        for n in cell.devices.iter().flat_map(|d| [&d.drain, &d.gate, &d.source, &d.bulk]) {
            assert!(n.chars().all(|c| c.is_ascii_alphanumeric() || c == '_'), "{n}");
        }
        assert_eq!(cell.inputs(), ["A"]);
        assert_eq!(cell.outputs(), ["Y"]);
        assert_eq!(cell.supplies(), ("VDD".to_string(), "VSS".to_string()));
        let text = cell.ngspice_text();
        assert!(text.starts_with(".subckt TINYINV VSS VDD A Y\n"));
        assert!(text.contains("NM0 "));
        assert!(!text.contains('$') && !text.contains("W="));
    }

    #[test]
    fn the_same_circuit_whatever_its_elements_are_called() {
        let kit = read_cell(&case("tiny.sp"), "TINYINV").unwrap();
        let osdi = read_cell(&case("tiny_osdi.sp"), "TINYINV").unwrap();
        assert!(kit.same_circuit(&osdi) && osdi.same_circuit(&kit));
        let changed = read_cell(&case("tiny_osdi.sp"), "TINYBAD").unwrap();
        assert!(!kit.same_circuit(&changed) && !changed.same_circuit(&kit));
        let floored = kit.with_resistance_floor(0.05);
        assert!(!kit.same_circuit(&floored));
        assert!(read_cell(&case("tiny_osdi.sp"), "NOKITINV").is_err());
    }

    #[test]
    fn resistance_floor_raises_only_what_lies_below() {
        let mut cell = read_cell(&case("tiny.sp"), "TINYINV").unwrap();
        let values = [1e-5, 0.031, 0.05, 0.0500001, 12.5];
        cell.resistors = values
            .iter()
            .enumerate()
            .map(|(i, &value)| Passive { name: format!("R{i}"), a: "A".into(), b: format!("n{i}"), value })
            .collect();
        let floored = cell.with_resistance_floor(RESISTANCE_FLOOR_OHMS);
        let raised: Vec<f64> = floored.resistors.iter().map(|r| r.value).collect();
        assert_eq!(raised, [0.05, 0.05, 0.05, 0.0500001, 12.5]);
        assert_eq!(floored.devices, cell.devices);
        assert_eq!(floored.capacitors, cell.capacitors);
        assert!(floored.ngspice_text().contains("R0 A n0 5e-2\n"), "{}", floored.ngspice_text());
    }

    #[test]
    fn garbled_netlists_name_file_and_line() {
        let path = case("garbled.sp");
        for (cell, line, what) in [
            ("FEWNODES", 8, "expected drain gate source bulk model"),
            ("UNDEFPM", 15, "does not define"),
            ("BADVALUE", 22, "not a number"),
            ("PORTCOUNT", 31, "has 3 ports"),
            ("UNTERM", 35, "not terminated"),
        ] {
            let err = format!("{:#}", read_cell(&path, cell).unwrap_err());
            assert!(err.contains(&format!("garbled.sp:{line}:")), "{cell}: {err}");
            assert!(err.contains(what), "{cell}: {err}");
        }
        let err = format!("{:#}", read_cell(&path, "ABSENT").unwrap_err());
        assert!(err.contains("garbled.sp") && err.contains("no .subckt ABSENT"), "{err}");
        let err = format!("{:#}", read_cell(&case("missing.sp"), "X").unwrap_err());
        assert!(err.contains("missing.sp"), "{err}");
    }
}
