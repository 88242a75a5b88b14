use std::fmt::Write as _;
use std::fs::File;
use std::io::{BufRead, BufReader, Read};
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use flate2::read::GzDecoder;
use nom::branch::alt;
use nom::bytes::complete::{tag, take_while1};
use nom::character::complete::{anychar, char, line_ending, multispace1, space0, space1};
use nom::combinator::{all_consuming, eof, recognize};
use nom::error::{Error, ErrorKind};
use nom::multi::{many0, many0_count, separated_list0};
use nom::number::complete::double;
use nom::sequence::{delimited, preceded, terminated};
use nom::{IResult, Parser};

use crate::characterise::{CellTables, InputPin, OutputPin, Table, TimingArc};
use crate::kit::{self, Corner, Flavour};
use crate::logic::{sdf_cond, when};

#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub name: String,
    pub args: Vec<String>,
    pub line: usize,
    pub statements: Vec<Statement>,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Statement {
    Simple { name: String, value: String, line: usize },
    Complex { name: String, args: Vec<String>, line: usize },
    Group(Group),
}

impl Group {
    /// first simple attribute of that name
    pub fn simple(&self, name: &str) -> Option<&str> {
        self.simple_at(name).map(|(value, _)| value)
    }

    /// value and line of the first simple attribute of that name
    pub fn simple_at(&self, name: &str) -> Option<(&str, usize)> {
        self.statements.iter().find_map(|statement| match statement {
            Statement::Simple { name: found, value, line } if found == name => Some((value.as_str(), *line)),
            _ => None,
        })
    }

    /// arguments of the first complex attribute of that name
    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.statements.iter().find_map(|statement| match statement {
            Statement::Complex { name: found, args, .. } if found == name => Some(args.as_slice()),
            _ => None,
        })
    }

    pub fn groups<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.subgroups().filter(move |group| group.name == name)
    }

    pub fn subgroups(&self) -> impl Iterator<Item = &Group> {
        self.statements.iter().filter_map(|statement| match statement {
            Statement::Group(group) => Some(group),
            _ => None,
        })
    }

    /// the subgroup of that name whose first argument is `arg`
    pub fn group(&self, name: &str, arg: &str) -> Option<&Group> {
        self.subgroups()
            .find(|group| group.name == name && group.args.first().map(String::as_str) == Some(arg))
    }
}

/// a comma-separated list of numbers, as in `index_1 ("5, 10, 20")`
pub fn parse_numbers(text: &str) -> Result<Vec<f64>> {
    let item = delimited(space0, double, space0);
    let parsed: Res<Vec<f64>> = all_consuming(separated_list0(char(','), item)).parse(text.trim());
    let (_, numbers) = parsed.map_err(|_| anyhow!("'{text}' is not a list of numbers"))?;
    if numbers.is_empty() || numbers.iter().any(|value| !value.is_finite()) {
        bail!("'{text}' is not a list of finite numbers");
    }
    Ok(numbers)
}

pub fn parse_number(text: &str) -> Result<f64> {
    let (_, value) = all_consuming(double::<&str, Error<&str>>)
        .parse(text.trim())
        .map_err(|_| anyhow!("'{text}' is not a number"))?;
    if !value.is_finite() {
        bail!("'{text}' is not a finite number");
    }
    Ok(value)
}

// parsers

type Res<'a, T> = IResult<&'a str, T>;

fn fail<T>(input: &str, kind: ErrorKind) -> Res<'_, T> {
    Err(nom::Err::Failure(Error::new(input, kind)))
}

fn comment(input: &str) -> Res<'_, ()> {
    let (body, _) = tag("/*")(input)?;
    match body.find("*/") {
        Some(end) => Ok((&body[end + 2..], ())),
        None => fail(input, ErrorKind::TakeUntil),
    }
}

fn continuation(input: &str) -> Res<'_, ()> {
    (char('\\'), space0, line_ending).map(|_| ()).parse(input)
}

fn blank(input: &str) -> Res<'_, ()> {
    many0_count(alt((multispace1.map(|_| ()), comment, continuation))).map(|_| ()).parse(input)
}

fn blank_inline(input: &str) -> Res<'_, ()> {
    many0_count(alt((space1.map(|_| ()), comment, continuation))).map(|_| ()).parse(input)
}

fn identifier(input: &str) -> Res<'_, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.').parse(input)
}

fn string_body(input: &str) -> Res<'_, &str> {
    recognize(many0_count(alt((
        preceded(char('\\'), anychar).map(|_| ()),
        take_while1(|c: char| c != '"' && c != '\\').map(|_| ()),
    ))))
    .parse(input)
}

fn unescape(body: &str) -> String {
    let mut text = String::with_capacity(body.len());
    let mut chars = body.chars().peekable();
    while let Some(c) = chars.next() {
        if c != '\\' {
            text.push(c);
            continue;
        }
        match chars.next() {
            Some('\n') => {}
            Some('\r') => {
                chars.next_if_eq(&'\n');
            }
            Some(other) => text.push(other),
            None => {}
        }
    }
    text
}

fn quoted(input: &str) -> Res<'_, String> {
    let (body, _) = char('"')(input)?;
    match terminated(string_body, char('"')).parse(body) {
        Ok((rest, text)) => Ok((rest, unescape(text))),
        Err(_) => fail(input, ErrorKind::Char),
    }
}

/// an unquoted simple attribute value, which may end at the line end without a semicolon
fn bare_value(input: &str) -> Res<'_, &str> {
    let mut end = input.len();
    for (index, c) in input.char_indices() {
        if matches!(c, ';' | '\n' | '\r' | '{' | '}' | '"') || input[index..].starts_with("/*") {
            end = index;
            break;
        }
    }
    let value = input[..end].trim_end();
    if value.is_empty() {
        return Err(nom::Err::Error(Error::new(input, ErrorKind::TakeWhile1)));
    }
    Ok((&input[value.len()..], value))
}

fn bare_arg(input: &str) -> Res<'_, &str> {
    take_while1(|c: char| !c.is_whitespace() && !matches!(c, ',' | '(' | ')' | '{' | '}' | '"' | ';' | '\\'))
        .parse(input)
}

fn args(input: &str) -> Res<'_, Vec<String>> {
    delimited(
        (char('('), blank),
        separated_list0((blank, char(','), blank), alt((quoted, bare_arg.map(String::from)))),
        (blank, char(')')),
    )
    .parse(input)
}

/// Statement and group lines hold the distance to the end of the text until `number_lines` runs.
fn statement(input: &str) -> Res<'_, Statement> {
    let rest = input.len();
    let (input, name) = identifier(input)?;
    let name = name.to_string();
    let (input, _) = blank(input)?;

    if let Ok((input, _)) = char::<&str, Error<&str>>(':')(input) {
        let (input, _) = blank(input)?;
        let (input, value) = match alt((quoted, bare_value.map(String::from))).parse(input) {
            Ok(found) => found,
            Err(_) => return fail(input, ErrorKind::Alt),
        };
        let (input, _) = blank_inline(input)?;
        let input = input.strip_prefix(';').unwrap_or(input);
        return Ok((input, Statement::Simple { name, value, line: rest }));
    }

    let (input, arguments) = match args(input) {
        Ok(found) => found,
        Err(nom::Err::Error(error)) => return Err(nom::Err::Failure(error)),
        Err(other) => return Err(other),
    };
    let (after, _) = blank(input)?;
    if let Ok((body, _)) = char::<&str, Error<&str>>('{')(after) {
        let (body, statements) = many0(preceded(blank, statement)).parse(body)?;
        let (body, _) = blank(body)?;
        let (body, _) = match char::<&str, Error<&str>>('}')(body) {
            Ok(found) => found,
            Err(_) => return fail(body, ErrorKind::Char),
        };
        let group = Group { name, args: arguments, line: rest, statements };
        return Ok((body, Statement::Group(group)));
    }
    let input = after.strip_prefix(';').unwrap_or(after);
    Ok((input, Statement::Complex { name, args: arguments, line: rest }))
}

fn library(input: &str) -> Res<'_, Statement> {
    delimited(blank, statement, (blank, eof)).parse(input)
}

/// The library group up to its first cell group, or `None` when the text ends before that.
fn library_head(input: &str) -> Res<'_, Option<Group>> {
    let rest = input.len();
    let (input, _) = (blank, tag("library"), blank).parse(input)?;
    let (input, arguments) = args(input)?;
    let (mut input, _) = (blank, char('{')).parse(input)?;
    let mut head = Group { name: "library".to_string(), args: arguments, line: rest, statements: Vec::new() };
    loop {
        let (next, _) = blank(input)?;
        input = next;
        if input.is_empty() {
            return Ok((input, None));
        }
        if input.starts_with('}') {
            return Ok((input, Some(head)));
        }
        if (tag("cell"), blank, args, blank, char('{')).parse(input).is_ok() {
            return Ok((input, Some(head)));
        }
        let (next, found) = statement(input)?;
        head.statements.push(found);
        input = next;
    }
}

// line numbers and errors

struct LineCounter<'a> {
    text: &'a str,
    offset: usize,
    line: usize,
}

impl LineCounter<'_> {
    fn at(&mut self, rest: usize) -> usize {
        let target = self.text.len() - rest;
        if target >= self.offset {
            self.line += self.text.as_bytes()[self.offset..target].iter().filter(|b| **b == b'\n').count();
        } else {
            self.line = line_of(self.text, target);
        }
        self.offset = target;
        self.line
    }
}

fn line_of(text: &str, offset: usize) -> usize {
    1 + text.as_bytes()[..offset].iter().filter(|b| **b == b'\n').count()
}

fn number_lines(group: &mut Group, counter: &mut LineCounter) {
    group.line = counter.at(group.line);
    for statement in &mut group.statements {
        match statement {
            Statement::Simple { line, .. } | Statement::Complex { line, .. } => *line = counter.at(*line),
            Statement::Group(inner) => number_lines(inner, counter),
        }
    }
}

fn syntax_error(file: &Path, text: &str, error: nom::Err<Error<&str>>) -> anyhow::Error {
    let position = match &error {
        nom::Err::Error(inner) | nom::Err::Failure(inner) => text.len() - inner.input.len(),
        nom::Err::Incomplete(_) => text.len(),
    };
    let near: String = text[position..].lines().next().unwrap_or("").trim().chars().take(40).collect();
    if near.is_empty() {
        anyhow!("{}:{}: Liberty syntax error at end of text", file.display(), line_of(text, position))
    } else {
        anyhow!("{}:{}: Liberty syntax error near '{near}'", file.display(), line_of(text, position))
    }
}

/// Parses a whole Liberty text into its library group; `file` names it in errors.
pub fn parse(text: &str, file: &Path) -> Result<Group> {
    let (_, statement) = library(text).map_err(|error| syntax_error(file, text, error))?;
    let Statement::Group(mut group) = statement else {
        bail!("{}:1: Liberty file does not start with a library group", file.display());
    };
    if group.name != "library" {
        bail!(
            "{}:{}: expected a library group, found {}",
            file.display(),
            line_of(text, text.len() - group.line),
            group.name
        );
    }
    number_lines(&mut group, &mut LineCounter { text, offset: 0, line: 1 });
    Ok(group)
}

// file access

fn open(path: &Path) -> Result<Box<dyn Read>> {
    let file = File::open(path).with_context(|| format!("opening {}", path.display()))?;
    let mut reader = BufReader::new(file);
    let gzipped =
        reader.fill_buf().with_context(|| format!("reading {}", path.display()))?.starts_with(&[0x1f, 0x8b]);
    if gzipped { Ok(Box::new(GzDecoder::new(reader))) } else { Ok(Box::new(reader)) }
}

/// whole text of a plain or gzipped Liberty file
pub fn read_text(path: &Path) -> Result<String> {
    let mut bytes = Vec::new();
    open(path)?.read_to_end(&mut bytes).with_context(|| format!("reading {}", path.display()))?;
    String::from_utf8(bytes).map_err(|error| {
        anyhow!("{}: not UTF-8 text at byte {}", path.display(), error.utf8_error().valid_up_to())
    })
}

/// parses a whole plain or gzipped Liberty file
pub fn read_library(path: &Path) -> Result<Group> {
    parse(&read_text(path)?, path)
}

/// Parses the library group of a Liberty file up to its first cell. The file is
/// decompressed in chunks and parsing stops early, because the shipped files reach
/// tens of megabytes and the header sits in the first few kilobytes.
pub fn read_head(path: &Path) -> Result<Group> {
    const CHUNK: u64 = 64 * 1024;
    let mut reader = open(path)?;
    let mut bytes = Vec::new();
    loop {
        let read = reader
            .by_ref()
            .take(CHUNK)
            .read_to_end(&mut bytes)
            .with_context(|| format!("reading {}", path.display()))?;
        let done = read == 0;
        let text = match std::str::from_utf8(&bytes) {
            Ok(text) => text,
            Err(error) if !done && error.error_len().is_none() => {
                std::str::from_utf8(&bytes[..error.valid_up_to()]).expect("prefix checked by from_utf8")
            }
            Err(error) => bail!("{}: not UTF-8 text at byte {}", path.display(), error.valid_up_to()),
        };
        match library_head(text) {
            Ok((_, Some(mut head))) => {
                number_lines(&mut head, &mut LineCounter { text, offset: 0, line: 1 });
                return Ok(head);
            }
            Ok((_, None)) if done => bail!("{}: file ends inside the library group", path.display()),
            Err(error) if done => return Err(syntax_error(path, text, error)),
            _ => {}
        }
    }
}

// header

#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
}

fn prefix_scale(prefix: &str) -> Option<f64> {
    match prefix {
        "" => Some(1.0),
        "k" => Some(1e3),
        "m" => Some(1e-3),
        "u" => Some(1e-6),
        "n" => Some(1e-9),
        "p" => Some(1e-12),
        "f" => Some(1e-15),
        _ => None,
    }
}

/// SI value of a unit such as `1ps` or `10mV`, given the base symbol (`s`, `V`, `W`, `f`)
fn unit_value(what: &str, text: &str, base: &str) -> Result<f64> {
    let parsed: Res<f64> = double(text.trim());
    let Ok((unit, number)) = parsed else {
        bail!("{what} '{text}' does not start with a number");
    };
    let unit = unit.trim();
    let prefix = unit
        .len()
        .checked_sub(base.len())
        .filter(|&split| unit.is_char_boundary(split) && unit[split..].eq_ignore_ascii_case(base))
        .map(|split| &unit[..split]);
    let scale = prefix.and_then(prefix_scale);
    match scale {
        Some(scale) if number.is_finite() && number > 0.0 => Ok(number * scale),
        _ => bail!("{what} '{text}' is not a positive number of {base} with an SI prefix"),
    }
}

impl Header {
    pub fn time_seconds(&self) -> Result<f64> {
        unit_value("time_unit", &self.time_unit, "s")
    }

    pub fn capacitance_farads(&self) -> Result<f64> {
        let (number, unit) = &self.capacitive_load_unit;
        let text = format!("{number}{unit}");
        unit_value("capacitive_load_unit", &text, "f")
    }

    pub fn leakage_watts(&self) -> Result<f64> {
        unit_value("leakage_power_unit", &self.leakage_power_unit, "W")
    }

    pub fn voltage_volts(&self) -> Result<f64> {
        unit_value("voltage_unit", &self.voltage_unit, "V")
    }

    /// Liberty energy unit of internal power tables: capacitive load unit times voltage unit squared
    pub fn energy_joules(&self) -> Result<f64> {
        let volts = self.voltage_volts()?;
        Ok(self.capacitance_farads()? * volts * volts)
    }

    /// attribute names with their values as text, in file order
    pub fn fields(&self) -> Vec<(&'static str, String)> {
        vec![
            ("time_unit", self.time_unit.clone()),
            ("voltage_unit", self.voltage_unit.clone()),
            ("current_unit", self.current_unit.clone()),
            ("leakage_power_unit", self.leakage_power_unit.clone()),
            ("pulling_resistance_unit", self.pulling_resistance_unit.clone()),
            (
                "capacitive_load_unit",
                format!("({}, {})", self.capacitive_load_unit.0, self.capacitive_load_unit.1),
            ),
            ("input_threshold_pct_rise", self.input_threshold_pct_rise.to_string()),
            ("input_threshold_pct_fall", self.input_threshold_pct_fall.to_string()),
            ("output_threshold_pct_rise", self.output_threshold_pct_rise.to_string()),
            ("output_threshold_pct_fall", self.output_threshold_pct_fall.to_string()),
            ("slew_lower_threshold_pct_rise", self.slew_lower_threshold_pct_rise.to_string()),
            ("slew_lower_threshold_pct_fall", self.slew_lower_threshold_pct_fall.to_string()),
            ("slew_upper_threshold_pct_rise", self.slew_upper_threshold_pct_rise.to_string()),
            ("slew_upper_threshold_pct_fall", self.slew_upper_threshold_pct_fall.to_string()),
            ("slew_derate_from_library", self.slew_derate_from_library.to_string()),
        ]
    }

    /// header attributes of a parsed library group
    pub fn from_library(library: &Group, file: &Path) -> Result<Header> {
        let text = |name: &str| -> Result<String> {
            library
                .simple(name)
                .map(str::to_string)
                .ok_or_else(|| anyhow!("{}: library has no {name} attribute", file.display()))
        };
        let number = |name: &str| -> Result<f64> {
            let (value, line) = library
                .simple_at(name)
                .ok_or_else(|| anyhow!("{}: library has no {name} attribute", file.display()))?;
            parse_number(value).with_context(|| format!("{}:{line}: {name}", file.display()))
        };
        let load = library
            .complex("capacitive_load_unit")
            .ok_or_else(|| anyhow!("{}: library has no capacitive_load_unit attribute", file.display()))?;
        let [scale, unit] = load else {
            bail!("{}: capacitive_load_unit needs two arguments, found {}", file.display(), load.len());
        };
        let scale =
            parse_number(scale).with_context(|| format!("{}: capacitive_load_unit", file.display()))?;
        let header = Header {
            time_unit: text("time_unit")?,
            voltage_unit: text("voltage_unit")?,
            current_unit: text("current_unit")?,
            leakage_power_unit: text("leakage_power_unit")?,
            pulling_resistance_unit: text("pulling_resistance_unit")?,
            capacitive_load_unit: (scale, unit.clone()),
            input_threshold_pct_rise: number("input_threshold_pct_rise")?,
            input_threshold_pct_fall: number("input_threshold_pct_fall")?,
            output_threshold_pct_rise: number("output_threshold_pct_rise")?,
            output_threshold_pct_fall: number("output_threshold_pct_fall")?,
            slew_lower_threshold_pct_rise: number("slew_lower_threshold_pct_rise")?,
            slew_lower_threshold_pct_fall: number("slew_lower_threshold_pct_fall")?,
            slew_upper_threshold_pct_rise: number("slew_upper_threshold_pct_rise")?,
            slew_upper_threshold_pct_fall: number("slew_upper_threshold_pct_fall")?,
            slew_derate_from_library: number("slew_derate_from_library")?,
        };
        header.time_seconds().with_context(|| file.display().to_string())?;
        header.capacitance_farads().with_context(|| file.display().to_string())?;
        header.leakage_watts().with_context(|| file.display().to_string())?;
        header.voltage_volts().with_context(|| file.display().to_string())?;
        Ok(header)
    }
}

pub fn read_header(path: &Path) -> Result<Header> {
    Header::from_library(&read_head(path)?, path)
}

/// The header every file agrees on; a difference names both files and the attribute.
pub fn common_header(paths: &[PathBuf]) -> Result<Header> {
    let Some((first, others)) = paths.split_first() else {
        bail!("no Liberty files to read a header from");
    };
    let header = read_header(first)?;
    let expected = header.fields();
    for path in others {
        let found = read_header(path)?.fields();
        for ((name, want), (_, got)) in expected.iter().zip(&found) {
            if want != got {
                bail!("{name} differs between {} ({want}) and {} ({got})", first.display(), path.display());
            }
        }
    }
    Ok(header)
}

pub fn shipped_header(flavour: Flavour) -> Result<Header> {
    common_header(&kit::liberty_paths(flavour)?)
}

// index of a shipped cell

/// byte offset of the `cell (NAME)` group start
fn find_cell(text: &str, cell: &str) -> Option<usize> {
    let mut from = 0;
    while let Some(found) = text[from..].find(cell) {
        let at = from + found;
        from = at + cell.len();
        let after = text[from..].trim_start_matches(['"', ' ', '\t']);
        if !after.starts_with(')') {
            continue;
        }
        let before = text[..at].trim_end_matches(['"', ' ', '\t']);
        let Some(before) = before.strip_suffix('(') else { continue };
        let before = before.trim_end_matches([' ', '\t']);
        let Some(before) = before.strip_suffix("cell") else { continue };
        if before.ends_with(|c: char| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        return Some(before.len());
    }
    None
}

/// the table's lu_table_template, which must index slew then load
fn template<'a>(table: &Group, library: &'a Group, file: &Path) -> Result<&'a Group> {
    let Some(template) = table.args.first().and_then(|name| library.group("lu_table_template", name)) else {
        bail!("{}:{}: {} names no lu_table_template of the library", file.display(), table.line, table.name);
    };
    let variables = (template.simple("variable_1"), template.simple("variable_2"));
    if variables != (Some("input_net_transition"), Some("total_output_net_capacitance")) {
        bail!(
            "{}:{}: template {} of {} is not indexed by input_net_transition then total_output_net_capacitance",
            file.display(),
            template.line,
            template.args.join(","),
            table.name
        );
    }
    Ok(template)
}

/// breakpoints of a table, its own or else its template's
fn axis(table: &Group, template: &Group, name: &str, file: &Path) -> Result<Vec<f64>> {
    let (args, owner) = match table.complex(name) {
        Some(args) => (args, table),
        None => match template.complex(name) {
            Some(args) => (args, template),
            None => {
                bail!("{}:{}: {} and its template have no {name}", file.display(), table.line, table.name)
            }
        },
    };
    parse_numbers(&args.join(","))
        .with_context(|| format!("{}:{}: {} {name}", file.display(), owner.line, owner.name))
}

/// Slew and load breakpoints of a cell's cell_rise table in a Liberty file, in ps and fF,
/// or `None` when the file has no such cell. Every table of every timing group must have them.
pub fn file_index(path: &Path, cell: &str) -> Result<Option<(Vec<f64>, Vec<f64>)>> {
    let text = read_text(path)?;
    let Some(start) = find_cell(&text, cell) else {
        return Ok(None);
    };

    let head = match library_head(&text) {
        Ok((_, Some(mut head))) => {
            number_lines(&mut head, &mut LineCounter { text: &text, offset: 0, line: 1 });
            head
        }
        Ok((_, None)) => bail!("{}: file ends inside the library group", path.display()),
        Err(error) => return Err(syntax_error(path, &text, error)),
    };
    let header = Header::from_library(&head, path)?;
    let slew_scale = header.time_seconds()? / 1e-12;
    let load_scale = header.capacitance_farads()? / 1e-15;

    let group = match statement(&text[start..]) {
        Ok((_, Statement::Group(mut group))) => {
            number_lines(
                &mut group,
                &mut LineCounter { text: &text, offset: start, line: line_of(&text, start) },
            );
            group
        }
        Ok(_) => bail!("{}:{}: cell {cell} is not a group", path.display(), line_of(&text, start)),
        Err(error) => return Err(syntax_error(path, &text, error)),
    };

    let mut tables = Vec::new();
    for pin in group.groups("pin") {
        for timing in pin.groups("timing") {
            for table in timing.subgroups().filter(|table| table.complex("values").is_some()) {
                let template = template(table, &head, path)?;
                let slews = axis(table, template, "index_1", path)?;
                let loads = axis(table, template, "index_2", path)?;
                tables.push((table, slews, loads));
            }
        }
    }
    let Some((_, slews, loads)) = tables.iter().find(|(table, _, _)| table.name == "cell_rise") else {
        bail!("{}:{}: cell {cell} has no cell_rise table", path.display(), group.line);
    };
    for (table, other_slews, other_loads) in &tables {
        if other_slews != slews || other_loads != loads {
            bail!(
                "{}:{}: {} of cell {cell} has breakpoints other than its cell_rise",
                path.display(),
                table.line,
                table.name
            );
        }
    }
    let slews = slews.iter().map(|value| value * slew_scale).collect();
    let loads = loads.iter().map(|value| value * load_scale).collect();
    Ok(Some((slews, loads)))
}

pub fn shipped_index(cell: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let flavour = Flavour::of_cell(cell)?;
    let paths = kit::liberty_paths(flavour)?;
    for path in &paths {
        if let Some(index) = file_index(path, cell)? {
            return Ok(index);
        }
    }
    bail!("{cell}: no cell group in the shipped TT Liberty of flavour {}", flavour.name())
}

// writer

/// A number with six significant digits. Magnitudes outside 1e-4 to 1e7 use an exponent.
fn number(value: f64) -> Result<String> {
    if !value.is_finite() {
        bail!("cannot write {value} to Liberty");
    }
    if value == 0.0 {
        return Ok("0".to_string());
    }
    let rounded: f64 = format!("{value:.5e}").parse()?;
    let magnitude = rounded.abs();
    if (1e-4..1e7).contains(&magnitude) { Ok(format!("{rounded}")) } else { Ok(format!("{rounded:e}")) }
}

fn number_list(values: &[f64], scale: f64) -> Result<String> {
    let texts = values.iter().map(|value| number(value * scale)).collect::<Result<Vec<_>>>()?;
    Ok(texts.join(", "))
}

fn extrapolated(corner: &Corner) -> bool {
    !(-40.0..=125.0).contains(&corner.temp)
}

pub fn write_header(header: &Header, corner: &Corner, flavour: Flavour) -> Result<String> {
    let volts = corner.vdd / header.voltage_volts()?;
    header.time_seconds()?;
    header.capacitance_farads()?;
    header.leakage_watts()?;

    let mut conditions = corner.conditions_name();
    let mut comment = format!(
        "ASAP7 {} cells characterised with ngspice at {}, {} V, {} C",
        flavour.name(),
        corner.process.name(),
        kit::format_number(corner.vdd),
        kit::format_number(corner.temp)
    );
    if extrapolated(corner) {
        conditions.push_str("_EXTRAPOLATED");
        comment
            .push_str(". The temperature lies outside -40 to 125 C, so the device models are extrapolated");
    }

    let mut out = String::new();
    let w = &mut out;
    writeln!(w, "library (shard_{}_{}) {{", flavour.name(), corner.name())?;
    writeln!(w, "  comment : \"{comment}\";")?;
    writeln!(w, "  delay_model : table_lookup;")?;
    writeln!(w, "  time_unit : \"{}\";", header.time_unit)?;
    writeln!(w, "  voltage_unit : \"{}\";", header.voltage_unit)?;
    writeln!(w, "  current_unit : \"{}\";", header.current_unit)?;
    writeln!(w, "  leakage_power_unit : \"{}\";", header.leakage_power_unit)?;
    writeln!(w, "  pulling_resistance_unit : \"{}\";", header.pulling_resistance_unit)?;
    writeln!(
        w,
        "  capacitive_load_unit ({}, {});",
        number(header.capacitive_load_unit.0)?,
        header.capacitive_load_unit.1
    )?;
    for (name, value) in [
        ("input_threshold_pct_rise", header.input_threshold_pct_rise),
        ("input_threshold_pct_fall", header.input_threshold_pct_fall),
        ("output_threshold_pct_rise", header.output_threshold_pct_rise),
        ("output_threshold_pct_fall", header.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall),
        ("slew_derate_from_library", header.slew_derate_from_library),
        ("nom_process", 1.0),
        ("nom_voltage", volts),
        ("nom_temperature", corner.temp),
    ] {
        writeln!(w, "  {name} : {};", number(value)?)?;
    }
    writeln!(w, "  voltage_map (VDD, {});", number(volts)?)?;
    writeln!(w, "  voltage_map (VSS, 0);")?;
    writeln!(w, "  operating_conditions ({conditions}) {{")?;
    writeln!(w, "    process : 1;")?;
    writeln!(w, "    temperature : {};", number(corner.temp)?)?;
    writeln!(w, "    voltage : {};", number(volts)?)?;
    writeln!(w, "  }}")?;
    writeln!(w, "  default_operating_conditions : {conditions};")?;

    // every table gives its own breakpoints, so the template grid is a placeholder
    for (kind, name, variable_1) in [
        ("lu_table_template", "delay_template", "input_net_transition"),
        ("power_lut_template", "energy_template", "input_transition_time"),
    ] {
        writeln!(w, "  {kind} ({name}) {{")?;
        writeln!(w, "    variable_1 : {variable_1};")?;
        writeln!(w, "    variable_2 : total_output_net_capacitance;")?;
        writeln!(w, "    index_1 (\"1, 2\");")?;
        writeln!(w, "    index_2 (\"1, 2\");")?;
        writeln!(w, "  }}")?;
    }
    Ok(out)
}

pub fn library_end() -> &'static str {
    "}\n"
}

struct Scales {
    time: f64,
    capacitance: f64,
    leakage: f64,
    energy: f64,
}

fn write_table(
    w: &mut String,
    name: &str,
    template: &str,
    table: &Table,
    scales: (f64, f64, f64),
) -> Result<()> {
    let (slew_scale, load_scale, value_scale) = scales;
    let rows = table.values.len();
    if table.index_1.is_empty() || table.index_2.is_empty() {
        bail!("{name} has an empty index");
    }
    if rows != table.index_1.len() || table.values.iter().any(|row| row.len() != table.index_2.len()) {
        bail!(
            "{name} values are not {} by {} as its index_1 and index_2",
            table.index_1.len(),
            table.index_2.len()
        );
    }
    let pad = "        ";
    writeln!(w, "{pad}{name} ({template}) {{")?;
    writeln!(w, "{pad}  index_1 (\"{}\");", number_list(&table.index_1, slew_scale)?)?;
    writeln!(w, "{pad}  index_2 (\"{}\");", number_list(&table.index_2, load_scale)?)?;
    writeln!(w, "{pad}  values ( \\")?;
    for (row, values) in table.values.iter().enumerate() {
        let end = if row + 1 == rows { "" } else { "," };
        writeln!(w, "{pad}    \"{}\"{end} \\", number_list(values, value_scale)?)?;
    }
    writeln!(w, "{pad}  );")?;
    writeln!(w, "{pad}}}")?;
    Ok(())
}

fn check_pins(arc: &TimingArc, inputs: &[InputPin], output: &OutputPin) -> Result<()> {
    let known = |pin: &str| inputs.iter().any(|input| input.name == pin);
    if !known(&arc.related_pin) {
        bail!("pin {}: related_pin {} is not an input of the cell", output.name, arc.related_pin);
    }
    if let Some(side) = &arc.side {
        if side.is_empty() {
            bail!("pin {}: arc from {} has an empty side state", output.name, arc.related_pin);
        }
        if let Some((pin, _)) = side.iter().find(|(pin, _)| !known(pin)) {
            bail!(
                "pin {}: side pin {pin} of the arc from {} is not an input of the cell",
                output.name,
                arc.related_pin
            );
        }
    }
    Ok(())
}

fn write_output(w: &mut String, output: &OutputPin, inputs: &[InputPin], scales: &Scales) -> Result<()> {
    writeln!(w, "    pin ({}) {{", output.name)?;
    writeln!(w, "      direction : output;")?;
    writeln!(w, "      function : \"{}\";", output.function)?;
    writeln!(w, "      related_power_pin : VDD;")?;
    writeln!(w, "      related_ground_pin : VSS;")?;
    writeln!(w, "      max_capacitance : {};", number(output.max_capacitance * scales.capacitance)?)?;

    let delay = (scales.time, scales.capacitance, scales.time);
    let energy = (scales.time, scales.capacitance, scales.energy);
    for arc in &output.timing {
        check_pins(arc, inputs, output)?;
        let context = || format!("pin {} arc from {}", output.name, arc.related_pin);
        writeln!(w, "      timing () {{")?;
        writeln!(w, "        related_pin : \"{}\";", arc.related_pin)?;
        writeln!(w, "        timing_sense : {};", arc.sense.liberty())?;
        writeln!(w, "        timing_type : combinational;")?;
        if let Some(side) = &arc.side {
            writeln!(w, "        when : \"{}\";", when(side))?;
            writeln!(w, "        sdf_cond : \"{}\";", sdf_cond(side))?;
        }
        write_table(w, "cell_rise", "delay_template", &arc.cell_rise, delay).with_context(context)?;
        write_table(w, "rise_transition", "delay_template", &arc.rise_transition, delay)
            .with_context(context)?;
        write_table(w, "cell_fall", "delay_template", &arc.cell_fall, delay).with_context(context)?;
        write_table(w, "fall_transition", "delay_template", &arc.fall_transition, delay)
            .with_context(context)?;
        writeln!(w, "      }}")?;
    }
    for arc in &output.timing {
        let context = || format!("pin {} arc from {}", output.name, arc.related_pin);
        writeln!(w, "      internal_power () {{")?;
        writeln!(w, "        related_pin : \"{}\";", arc.related_pin)?;
        if let Some(side) = &arc.side {
            writeln!(w, "        when : \"{}\";", when(side))?;
        }
        write_table(w, "rise_power", "energy_template", &arc.rise_power, energy).with_context(context)?;
        write_table(w, "fall_power", "energy_template", &arc.fall_power, energy).with_context(context)?;
        writeln!(w, "      }}")?;
    }
    writeln!(w, "    }}")?;
    Ok(())
}

/// One `cell` group for the library opened by `write_header`, in the header's units.
pub fn write_fragment(tables: &CellTables, header: &Header) -> Result<String> {
    let scales = Scales {
        time: 1e-12 / header.time_seconds()?,
        capacitance: 1e-15 / header.capacitance_farads()?,
        leakage: 1e-12 / header.leakage_watts()?,
        energy: 1e-15 / header.energy_joules()?,
    };
    let cell = &tables.cell;
    let mut out = String::new();
    let w = &mut out;
    writeln!(w, "  cell ({cell}) {{")?;
    writeln!(w, "    area : {};", number(tables.area).with_context(|| format!("{cell} area"))?)?;
    writeln!(
        w,
        "    cell_leakage_power : {};",
        number(tables.cell_leakage_power * scales.leakage)
            .with_context(|| format!("{cell} cell_leakage_power"))?
    )?;
    for (pin, kind) in [("VDD", "primary_power"), ("VSS", "primary_ground")] {
        writeln!(w, "    pg_pin ({pin}) {{")?;
        writeln!(w, "      pg_type : {kind};")?;
        writeln!(w, "      voltage_name : \"{pin}\";")?;
        writeln!(w, "    }}")?;
    }

    for state in &tables.leakage {
        let value = number(state.value * scales.leakage)
            .with_context(|| format!("{cell} leakage at {}", when(&state.inputs)))?;
        writeln!(w, "    leakage_power () {{")?;
        if !state.inputs.is_empty() {
            writeln!(w, "      when : \"{}\";", when(&state.inputs))?;
        }
        writeln!(w, "      value : {value};")?;
        writeln!(w, "      related_pg_pin : VDD;")?;
        writeln!(w, "    }}")?;
    }

    for input in &tables.inputs {
        let rise = input.rise_capacitance * scales.capacitance;
        let fall = input.fall_capacitance * scales.capacitance;
        let context = || format!("{cell} pin {} capacitance", input.name);
        writeln!(w, "    pin ({}) {{", input.name)?;
        writeln!(w, "      direction : input;")?;
        writeln!(w, "      related_power_pin : VDD;")?;
        writeln!(w, "      related_ground_pin : VSS;")?;
        writeln!(w, "      capacitance : {};", number(rise.max(fall)).with_context(context)?)?;
        writeln!(w, "      rise_capacitance : {};", number(rise).with_context(context)?)?;
        writeln!(w, "      fall_capacitance : {};", number(fall).with_context(context)?)?;
        writeln!(w, "    }}")?;
    }

    for output in &tables.outputs {
        write_output(w, output, &tables.inputs, &scales).with_context(|| format!("cell {cell}"))?;
    }
    writeln!(w, "  }}")?;
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn six_digits() {
        assert_eq!(number(1.23456789).unwrap(), "1.23457");
        assert_eq!(number(0.619928).unwrap(), "0.619928");
        assert_eq!(number(-5.20218e-05).unwrap(), "-5.20218e-5");
        assert_eq!(number(0.0001).unwrap(), "0.0001");
        assert_eq!(number(0.0000999999).unwrap(), "9.99999e-5");
        assert_eq!(number(9_999_990.0).unwrap(), "9999990");
        assert_eq!(number(10_000_000.0).unwrap(), "1e7");
        assert_eq!(number(-0.0).unwrap(), "0");
        assert!(number(f64::NAN).is_err());
        assert!(number(f64::INFINITY).is_err());
    }

    #[test]
    fn cell_start() {
        let text = "library (x) {\n  cell (INVx11_A) {\n  }\n  cell(\"INVx1_A\") {\n  }\n}\n";
        let start = find_cell(text, "INVx1_A").unwrap();
        assert!(text[start..].starts_with("cell(\"INVx1_A\")"));
        assert!(find_cell(text, "INVx1").is_none());
        assert!(find_cell(text, "nokit").is_none());
    }
}
