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

use crate::kit::{self, Flavour};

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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cell_start() {
        let text = "library (x) {\n  cell (INVx11_A) {\n  }\n  cell(\"INVx1_A\") {\n  }\n}\n";
        let start = find_cell(text, "INVx1_A").unwrap();
        assert!(text[start..].starts_with("cell(\"INVx1_A\")"));
        assert!(find_cell(text, "INVx1").is_none());
        assert!(find_cell(text, "nokit").is_none());
    }
}
