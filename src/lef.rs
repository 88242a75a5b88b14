use std::path::Path;

use anyhow::{Result, anyhow, bail};
use nom::branch::alt;
use nom::bytes::complete::{tag, take_till, take_while1};
use nom::character::complete::{char, multispace0, multispace1, not_line_ending};
use nom::combinator::{eof, recognize};
use nom::error::Error;
use nom::multi::{many0, many0_count};
use nom::number::complete::double;
use nom::sequence::{preceded, terminated};
use nom::{IResult, Parser};

use crate::kit::{self, Flavour};

type Res<'a, T> = IResult<&'a str, T>;

fn blank(input: &str) -> Res<'_, ()> {
    many0_count(alt((multispace1, recognize((char('#'), not_line_ending))))).map(|_| ()).parse(input)
}

fn token(input: &str) -> Res<'_, &str> {
    alt((
        recognize((char('"'), take_till(|c| c == '"'), char('"'))),
        tag(";"),
        take_while1(|c: char| !c.is_whitespace() && c != ';' && c != '"'),
    ))
    .parse(input)
}

/// every token of the file with its byte offset
fn tokens(text: &str) -> Res<'_, Vec<(&str, usize)>> {
    let located = |input| {
        let (rest, found) = token(input)?;
        Ok((rest, (found, text.len() - input.len())))
    };
    terminated(many0(preceded(blank, located)), (blank, eof)).parse(text)
}

fn size(input: &str) -> Res<'_, (f64, f64)> {
    let (input, (_, _, width, _, _, _, height, _, _)) = (
        tag("SIZE"),
        multispace1,
        double,
        multispace1,
        tag("BY"),
        multispace1,
        double,
        multispace0,
        char(';'),
    )
        .parse(input)?;
    Ok((input, (width, height)))
}

fn line_of(text: &str, offset: usize) -> usize {
    1 + text.as_bytes()[..offset].iter().filter(|b| **b == b'\n').count()
}

/// Footprint of a macro in um2, from its `SIZE w BY h ;` statement.
pub fn cell_area(path: &Path, cell: &str) -> Result<f64> {
    let text = kit::read_text(path)?;
    let (_, tokens) = tokens(&text).map_err(|error| {
        let position = match &error {
            nom::Err::Error(inner) | nom::Err::Failure(inner) => text.len() - inner.input.len(),
            nom::Err::Incomplete(_) => text.len(),
        };
        let near: String = text[position..].lines().next().unwrap_or("").trim().chars().take(40).collect();
        anyhow!("{}:{}: LEF syntax error near '{near}'", path.display(), line_of(&text, position))
    })?;

    let Some(start) = tokens.windows(2).position(|pair| pair[0].0 == "MACRO" && pair[1].0 == cell) else {
        bail!("{}: no MACRO {cell}", path.display());
    };
    let macro_line = line_of(&text, tokens[start].1);
    let Some(length) =
        tokens[start + 2..].windows(2).position(|pair| pair[0].0 == "END" && pair[1].0 == cell)
    else {
        bail!("{}:{macro_line}: MACRO {cell} has no END {cell}", path.display());
    };
    let body = &tokens[start + 2..start + 2 + length];

    let mut found = None;
    for (_, offset) in body.iter().filter(|(word, _)| *word == "SIZE") {
        let line = line_of(&text, *offset);
        if found.is_some() {
            bail!("{}:{line}: second SIZE in MACRO {cell}", path.display());
        }
        let parsed: Result<_, nom::Err<Error<&str>>> = size(&text[*offset..]);
        let Ok((_, (width, height))) = parsed else {
            bail!("{}:{line}: expected SIZE <width> BY <height> ;", path.display());
        };
        if !(width.is_finite() && height.is_finite() && width > 0.0 && height > 0.0) {
            bail!("{}:{line}: SIZE {width} BY {height} of MACRO {cell} is not positive", path.display());
        }
        found = Some(width * height);
    }
    found.ok_or_else(|| anyhow!("{}:{macro_line}: MACRO {cell} has no SIZE", path.display()))
}

/// footprint of a kit cell in um2, from its flavour's LEF
pub fn area(cell: &str) -> Result<f64> {
    cell_area(&kit::lef_path(Flavour::of_cell(cell)?)?, cell)
}
