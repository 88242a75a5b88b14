use std::collections::BTreeSet;
use std::fmt::Write as _;

use anyhow::{Context, Result, bail};

use crate::kit::{self, Corner, Flavour};
use crate::logic::{sdf_cond, when};
use crate::shipped::Header;
use crate::tables::{CellTables, InputPin, OutputPin, Table, TimingArc};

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

/// table size (slews by loads) to a template name; ABC wants the template to match every table it names
pub fn template_name(kind: &str, rows: usize, columns: usize) -> String {
    format!("{kind}_template_{rows}x{columns}")
}

/// every table size of the cells, for the header's templates
pub fn table_sizes(cells: &[&CellTables]) -> BTreeSet<(usize, usize)> {
    cells
        .iter()
        .flat_map(|cell| &cell.outputs)
        .flat_map(|output| &output.timing)
        .map(|arc| (arc.cell_rise.index_1.len(), arc.cell_rise.index_2.len()))
        .collect()
}

pub fn write_header(header: &Header, corner: &Corner, flavour: Flavour, sizes: &BTreeSet<(usize, usize)>) -> Result<String> {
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
    header_text(header, corner, flavour, sizes, &conditions, &comment)
}

/// The header of a library written from the scaling model. A corner outside the model's
/// range names its extrapolation in the comment and in the operating conditions.
pub fn write_model_header(header: &Header, corner: &Corner, flavour: Flavour, sizes: &BTreeSet<(usize, usize)>, model: &str, extrapolation: Option<&str>) -> Result<String> {
    let mut conditions = corner.conditions_name();
    let mut comment = format!(
        "ASAP7 {} cells at {}, {} V, {} C, predicted by the scaling model {model} from tables characterised with ngspice at the reference corner",
        flavour.name(),
        corner.process.name(),
        kit::format_number(corner.vdd),
        kit::format_number(corner.temp)
    );
    if let Some(reason) = extrapolation {
        conditions.push_str("_MODEL_EXTRAPOLATED");
        comment.push_str(&format!(". {}{}", reason[..1].to_uppercase(), &reason[1..]));
    }
    header_text(header, corner, flavour, sizes, &conditions, &comment)
}

fn header_text(header: &Header, corner: &Corner, flavour: Flavour, sizes: &BTreeSet<(usize, usize)>, conditions: &str, comment: &str) -> Result<String> {
    if sizes.is_empty() {
        bail!("no table size for the header's templates");
    }
    let volts = corner.vdd / header.voltage_volts()?;
    header.time_seconds()?;
    header.capacitance_farads()?;
    header.leakage_watts()?;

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

    // every table gives its own breakpoints, so a template's index only fixes the size
    let placeholder = |count: usize| (1..=count).map(|i| i.to_string()).collect::<Vec<_>>().join(", ");
    for &(rows, columns) in sizes {
        for (group, kind, variable_1) in [
            ("lu_table_template", "delay", "input_net_transition"),
            ("power_lut_template", "energy", "input_transition_time"),
        ] {
            writeln!(w, "  {group} ({}) {{", template_name(kind, rows, columns))?;
            writeln!(w, "    variable_1 : {variable_1};")?;
            writeln!(w, "    variable_2 : total_output_net_capacitance;")?;
            writeln!(w, "    index_1 (\"{}\");", placeholder(rows))?;
            writeln!(w, "    index_2 (\"{}\");", placeholder(columns))?;
            writeln!(w, "  }}")?;
        }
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
    kind: &str,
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
    let template = template_name(kind, table.index_1.len(), table.index_2.len());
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

/// The pin's max_transition as written. It must read the same as the last slew breakpoint of
/// every table of the pin, because a larger limit would let OpenSTA extrapolate unflagged.
fn max_transition(output: &OutputPin, scale: f64) -> Result<String> {
    if !(output.max_transition > 0.0) {
        bail!("pin {}: max_transition {} ps is not a positive slew", output.name, output.max_transition);
    }
    let text = number(output.max_transition * scale)?;
    for arc in &output.timing {
        for (name, table) in [
            ("cell_rise", &arc.cell_rise),
            ("rise_transition", &arc.rise_transition),
            ("cell_fall", &arc.cell_fall),
            ("fall_transition", &arc.fall_transition),
            ("rise_power", &arc.rise_power),
            ("fall_power", &arc.fall_power),
        ] {
            let Some(&last) = table.index_1.last() else { continue };
            let breakpoint = number(last * scale)
                .with_context(|| format!("pin {} arc from {} {name}", output.name, arc.related_pin))?;
            if breakpoint != text {
                bail!(
                    "pin {}: max_transition {text} is not the last slew breakpoint {breakpoint} of {name} in the arc from {}",
                    output.name,
                    arc.related_pin
                );
            }
        }
    }
    Ok(text)
}

/// the max_transition that every output shares, for the input pins
fn cell_max_transition(tables: &CellTables, scale: f64) -> Result<Option<String>> {
    let mut shared: Option<(&str, String)> = None;
    for output in &tables.outputs {
        let text = max_transition(output, scale)?;
        match &shared {
            Some((first, value)) if *value != text => {
                bail!("max_transition differs between pin {first} ({value}) and pin {} ({text})", output.name)
            }
            Some(_) => {}
            None => shared = Some((&output.name, text)),
        }
    }
    if shared.is_none() && !tables.inputs.is_empty() {
        bail!("no output pin gives the inputs a max_transition");
    }
    Ok(shared.map(|(_, text)| text))
}

fn write_output(w: &mut String, output: &OutputPin, inputs: &[InputPin], scales: &Scales) -> Result<()> {
    writeln!(w, "    pin ({}) {{", output.name)?;
    writeln!(w, "      direction : output;")?;
    writeln!(w, "      function : \"{}\";", output.function)?;
    writeln!(w, "      related_power_pin : VDD;")?;
    writeln!(w, "      related_ground_pin : VSS;")?;
    writeln!(w, "      max_capacitance : {};", number(output.max_capacitance * scales.capacitance)?)?;
    writeln!(w, "      max_transition : {};", max_transition(output, scales.time)?)?;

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
        write_table(w, "cell_rise", "delay", &arc.cell_rise, delay).with_context(context)?;
        write_table(w, "rise_transition", "delay", &arc.rise_transition, delay)
            .with_context(context)?;
        write_table(w, "cell_fall", "delay", &arc.cell_fall, delay).with_context(context)?;
        write_table(w, "fall_transition", "delay", &arc.fall_transition, delay)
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
        write_table(w, "rise_power", "energy", &arc.rise_power, energy).with_context(context)?;
        write_table(w, "fall_power", "energy", &arc.fall_power, energy).with_context(context)?;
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

    // a slow edge into the cell is flagged on the input, as it leaves the cell's tables there
    let limit = cell_max_transition(tables, scales.time).with_context(|| format!("cell {cell}"))?;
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
        if let Some(limit) = &limit {
            writeln!(w, "      max_transition : {limit};")?;
        }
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
}
