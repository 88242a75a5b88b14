use std::path::{Path, PathBuf};

use shard::characterise::{CellTables, InputPin, LeakageState, OutputPin, Table, TimingArc};
use shard::kit::{Corner, Flavour, Process};
use shard::lef;
use shard::liberty::{self, Group, Header};
use shard::logic::Sense;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn error_text<T: std::fmt::Debug>(result: anyhow::Result<T>) -> String {
    format!("{:#}", result.expect_err("expected an error"))
}

fn close(found: f64, want: f64) -> bool {
    (found - want).abs() <= 1e-5 * want.abs().max(1e-12)
}

fn assert_close(found: &[f64], want: &[f64], what: &str) {
    assert_eq!(found.len(), want.len(), "{what}: {found:?} against {want:?}");
    for (f, w) in found.iter().zip(want) {
        assert!(close(*f, *w), "{what}: {found:?} against {want:?}");
    }
}

fn doubling(first: f64, count: usize) -> Vec<f64> {
    (0..count).map(|step| first * f64::from(1u32 << step)).collect()
}

// header reading

#[test]
fn shipped_rvt_header() {
    let header = liberty::shipped_header(Flavour::R).unwrap();
    assert_eq!(header.time_unit, "1ps");
    assert_eq!(header.voltage_unit, "1V");
    assert_eq!(header.current_unit, "1mA");
    assert_eq!(header.leakage_power_unit, "1pW");
    assert_eq!(header.pulling_resistance_unit, "1kohm");
    assert_eq!(header.capacitive_load_unit, (1.0, "ff".to_string()));
    assert_eq!(header.input_threshold_pct_rise, 50.0);
    assert_eq!(header.output_threshold_pct_fall, 50.0);
    assert_eq!(header.slew_lower_threshold_pct_rise, 10.0);
    assert_eq!(header.slew_upper_threshold_pct_fall, 90.0);
    assert_eq!(header.slew_derate_from_library, 1.0);
    assert_eq!(header.time_seconds().unwrap(), 1e-12);
    assert_eq!(header.capacitance_farads().unwrap(), 1e-15);
    assert_eq!(header.leakage_watts().unwrap(), 1e-12);
    assert_eq!(header.voltage_volts().unwrap(), 1.0);

    let single = liberty::read_header(&shard::kit::liberty_paths(Flavour::R).unwrap()[0]).unwrap();
    assert_eq!(single, header);
}

#[test]
fn shipped_low_vt_headers() {
    let rvt = liberty::shipped_header(Flavour::R).unwrap();
    assert_eq!(liberty::shipped_header(Flavour::L).unwrap(), rvt);
    assert_eq!(liberty::shipped_header(Flavour::SL).unwrap(), rvt);
}

#[test]
fn case_header_matches_kit_units() {
    let header = liberty::read_header(&case("header_ps.lib")).unwrap();
    assert_eq!(header, liberty::shipped_header(Flavour::R).unwrap());
}

#[test]
fn header_missing_threshold() {
    let message = error_text(liberty::read_header(&case("header_no_threshold.lib")));
    assert!(message.contains("slew_upper_threshold_pct_fall"), "{message}");
    assert!(message.contains("header_no_threshold.lib"), "{message}");
}

#[test]
fn headers_that_disagree() {
    let ps = case("header_ps.lib");
    let other = case("header_other_threshold.lib");
    for paths in [[ps.clone(), other.clone()], [other, ps]] {
        let message = error_text(liberty::common_header(&paths));
        assert!(message.contains("output_threshold_pct_rise"), "{message}");
        assert!(
            message.contains("header_ps.lib") && message.contains("header_other_threshold.lib"),
            "{message}"
        );
    }
    assert!(liberty::common_header(&[]).is_err());
}

#[test]
fn garbled_header_names_line() {
    let message = error_text(liberty::read_header(&case("garbled_header.lib")));
    assert!(message.contains("garbled_header.lib:9:"), "{message}");
}

#[test]
fn garbled_cell_names_line() {
    let path = case("garbled_cell.lib");
    // the header ends before the first cell, so it still reads
    liberty::read_header(&path).unwrap();
    let message = error_text(liberty::read_library(&path));
    assert!(message.contains("garbled_cell.lib:28:"), "{message}");
    let message = error_text(liberty::file_index(&path, "INV"));
    assert!(message.contains("garbled_cell.lib:28:"), "{message}");
}

#[test]
fn missing_file() {
    let message = error_text(liberty::read_header(&case("nokit.lib")));
    assert!(message.contains("nokit.lib"), "{message}");
}

#[test]
fn parser_syntax() {
    let text = "library (demo) {\n\
        /* comment with cell (X) { inside */\n\
        time_unit : \"1ps\" ;\n\
        area : 0.5\n\
        name : \"split \\\n\
        string\";\n\
        index_1 ( \\\n\
          \"1, 2\", \\\n\
          \"3, 4\" \\\n\
        );\n\
        voltage_map (VDD, 0.7)\n\
        cell (INV) { pin (A) { direction : input; } }\n\
        }\n";
    let library = liberty::parse(text, Path::new("demo.lib")).unwrap();
    assert_eq!(library.args, ["demo"]);
    assert_eq!(library.simple("time_unit"), Some("1ps"));
    assert_eq!(library.simple_at("area"), Some(("0.5", 4)));
    assert_eq!(library.simple("name"), Some("split string"));
    assert_eq!(library.complex("index_1").unwrap(), ["1, 2", "3, 4"]);
    assert_eq!(library.complex("voltage_map").unwrap(), ["VDD", "0.7"]);
    let cell = library.group("cell", "INV").unwrap();
    assert_eq!(cell.line, 12);
    assert_eq!(cell.group("pin", "A").unwrap().simple("direction"), Some("input"));
}

#[test]
fn parser_errors() {
    let open_comment = "library (demo) {\n  area : 1;\n  /* never closed\n}\n";
    let message = error_text(liberty::parse(open_comment, Path::new("demo.lib")));
    assert!(message.contains("demo.lib:3:"), "{message}");

    let open_string = "library (demo) {\n  name : \"never closed;\n}\n";
    let message = error_text(liberty::parse(open_string, Path::new("demo.lib")));
    assert!(message.contains("demo.lib:2:"), "{message}");

    let unclosed = "library (demo) {\n  area : 1;\n";
    let message = error_text(liberty::parse(unclosed, Path::new("demo.lib")));
    assert!(message.contains("demo.lib:3:"), "{message}");

    let not_library = "cell (INV) {\n}\n";
    assert!(liberty::parse(not_library, Path::new("demo.lib")).is_err());
}

#[test]
fn number_lists() {
    assert_eq!(liberty::parse_numbers("5, 10, 2e1").unwrap(), [5.0, 10.0, 20.0]);
    assert!(liberty::parse_numbers("5, ten").is_err());
    assert!(liberty::parse_numbers("").is_err());
    assert!(liberty::parse_numbers("5, inf").is_err());
    assert!(liberty::parse_number("0.7V").is_err());
}

// units

fn kit_header() -> Header {
    liberty::read_header(&case("header_ps.lib")).unwrap()
}

#[test]
fn unit_scales() {
    let mut header = kit_header();
    header.time_unit = "100ps".into();
    assert!(close(header.time_seconds().unwrap(), 1e-10));
    header.time_unit = "1ns".into();
    assert!(close(header.time_seconds().unwrap(), 1e-9));
    for bad in ["1xs", "ps", "", "-1ps", "0ps", "1Ps", "1psec"] {
        header.time_unit = bad.into();
        assert!(header.time_seconds().is_err(), "{bad}");
    }

    header.capacitive_load_unit = (1.0, "pf".into());
    assert!(close(header.capacitance_farads().unwrap(), 1e-12));
    header.capacitive_load_unit = (1.0, "xf".into());
    assert!(header.capacitance_farads().is_err());

    header.leakage_power_unit = "1nW".into();
    assert!(close(header.leakage_watts().unwrap(), 1e-9));
    header.leakage_power_unit = "1pJ".into();
    assert!(header.leakage_watts().is_err());

    header.voltage_unit = "1mV".into();
    assert!(close(header.voltage_volts().unwrap(), 1e-3));
    header.voltage_unit = "1".into();
    assert!(header.voltage_volts().is_err());
}

// index of a shipped cell

#[test]
fn shipped_inverter_index() {
    let (slews, loads) = liberty::shipped_index("INVx1_ASAP7_75t_R").unwrap();
    assert_eq!(slews, doubling(5.0, 7));
    assert_eq!(loads, doubling(0.72, 7));
}

#[test]
fn shipped_index_unknown_cell() {
    let message = error_text(liberty::shipped_index("nokit"));
    assert!(message.contains("nokit"), "{message}");
    let message = error_text(liberty::shipped_index("nokit_ASAP7_75t_R"));
    assert!(message.contains("nokit_ASAP7_75t_R"), "{message}");
}

#[test]
fn index_cases() {
    let path = case("index_cases.lib");
    let (slews, loads) = liberty::file_index(&path, "SHARED").unwrap().unwrap();
    assert_eq!(slews, [5.0, 10.0]);
    assert_eq!(loads, [0.72, 1.44]);

    let message = error_text(liberty::file_index(&path, "SKEWED"));
    assert!(message.contains("index_cases.lib:68:") && message.contains("fall_transition"), "{message}");

    let message = error_text(liberty::file_index(&path, "SWAPPED"));
    assert!(message.contains("swapped_2x2"), "{message}");

    let message = error_text(liberty::file_index(&path, "NORISE"));
    assert!(message.contains("no cell_rise"), "{message}");

    assert!(liberty::file_index(&path, "nokit").unwrap().is_none());
}

// writer

fn table(seed: f64) -> Table {
    Table {
        index_1: vec![5.0, 10.0, 20.0],
        index_2: vec![0.72, 1.44],
        values: (0..3)
            .map(|row| {
                (0..2).map(|column| seed + 1.234567 * row as f64 + 0.1234567 * column as f64).collect()
            })
            .collect(),
    }
}

fn arc(related_pin: &str, side: Option<Vec<(String, bool)>>, seed: f64) -> TimingArc {
    TimingArc {
        related_pin: related_pin.to_string(),
        side,
        sense: Sense::NegativeUnate,
        cell_rise: table(seed),
        cell_fall: table(seed + 10.0),
        rise_transition: table(seed + 20.0),
        fall_transition: table(seed + 30.0),
        rise_power: table(seed / 100.0 + 0.5),
        fall_power: table(-seed / 100.0 - 0.5),
    }
}

fn sample() -> CellTables {
    let high = |pin: &str, level: bool| (pin.to_string(), level);
    CellTables {
        cell: "NAND2_SAMPLE".to_string(),
        area: 0.08748,
        inputs: vec![
            InputPin { name: "A".into(), rise_capacitance: 0.601234, fall_capacitance: 0.587654 },
            InputPin { name: "B".into(), rise_capacitance: 0.612345, fall_capacitance: 0.623456 },
        ],
        outputs: vec![OutputPin {
            name: "Y".into(),
            function: "!(A & B)".into(),
            max_capacitance: 46.08,
            timing: vec![arc("A", Some(vec![high("B", true)]), 100.0), arc("B", None, 200.0)],
        }],
        leakage: vec![
            LeakageState { inputs: vec![high("A", false), high("B", false)], value: 11.1111 },
            LeakageState { inputs: vec![high("A", false), high("B", true)], value: 22.2222 },
            LeakageState { inputs: vec![high("A", true), high("B", false)], value: 33.3333 },
            LeakageState { inputs: vec![high("A", true), high("B", true)], value: 44.4444 },
        ],
        cell_leakage_power: 27.7778,
    }
}

fn write(cell: &CellTables, header: &Header, corner: &Corner) -> String {
    let mut text = liberty::write_header(header, corner, Flavour::R).unwrap();
    text.push_str(&liberty::write_fragment(cell, header).unwrap());
    text.push_str(liberty::library_end());
    text
}

fn number(group: &Group, name: &str) -> f64 {
    liberty::parse_number(group.simple(name).unwrap_or_else(|| panic!("no {name}"))).unwrap()
}

fn read_table(group: &Group) -> Table {
    let axis = |name: &str| liberty::parse_numbers(&group.complex(name).unwrap().join(",")).unwrap();
    let rows = group.complex("values").unwrap();
    Table {
        index_1: axis("index_1"),
        index_2: axis("index_2"),
        values: rows.iter().map(|row| liberty::parse_numbers(row).unwrap()).collect(),
    }
}

fn assert_table(found: &Table, want: &Table, scales: (f64, f64, f64), what: &str) {
    let scaled = |values: &[f64], scale: f64| values.iter().map(|value| value * scale).collect::<Vec<_>>();
    assert_close(&found.index_1, &scaled(&want.index_1, scales.0), what);
    assert_close(&found.index_2, &scaled(&want.index_2, scales.1), what);
    assert_eq!(found.values.len(), want.values.len(), "{what}");
    for (found_row, want_row) in found.values.iter().zip(&want.values) {
        assert_close(found_row, &scaled(want_row, scales.2), what);
    }
}

/// time, capacitance, leakage and energy factors from internal units to the header's
fn check_cell(library: &Group, cell: &CellTables, scales: [f64; 4]) {
    let [time, capacitance, leakage, energy] = scales;
    let group = library.group("cell", &cell.cell).unwrap();
    assert!(close(number(group, "area"), cell.area));
    assert!(close(number(group, "cell_leakage_power"), cell.cell_leakage_power * leakage));

    let pg: Vec<_> =
        group.groups("pg_pin").map(|pin| (pin.args[0].as_str(), pin.simple("pg_type").unwrap())).collect();
    assert_eq!(pg, [("VDD", "primary_power"), ("VSS", "primary_ground")]);

    let states: Vec<_> = group.groups("leakage_power").collect();
    let whens: Vec<_> = states.iter().map(|state| state.simple("when").unwrap()).collect();
    assert_eq!(whens, ["!A & !B", "!A & B", "A & !B", "A & B"]);
    for (state, want) in states.iter().zip(&cell.leakage) {
        assert!(close(number(state, "value"), want.value * leakage));
        assert_eq!(state.simple("related_pg_pin"), Some("VDD"));
    }

    for input in &cell.inputs {
        let pin = group.group("pin", &input.name).unwrap();
        assert_eq!(pin.simple("direction"), Some("input"));
        let rise = input.rise_capacitance * capacitance;
        let fall = input.fall_capacitance * capacitance;
        assert!(close(number(pin, "rise_capacitance"), rise));
        assert!(close(number(pin, "fall_capacitance"), fall));
        assert!(close(number(pin, "capacitance"), rise.max(fall)));
    }

    let output = &cell.outputs[0];
    let pin = group.group("pin", "Y").unwrap();
    assert_eq!(pin.simple("function"), Some("!(A & B)"));
    assert!(close(number(pin, "max_capacitance"), output.max_capacitance * capacitance));

    let timings: Vec<_> = pin.groups("timing").collect();
    let powers: Vec<_> = pin.groups("internal_power").collect();
    assert_eq!((timings.len(), powers.len()), (2, 2));
    assert_eq!(timings[0].simple("when"), Some("B"));
    assert_eq!(timings[0].simple("sdf_cond"), Some("B == 1'b1"));
    assert_eq!(timings[1].simple("when"), None);
    assert_eq!(powers[0].simple("when"), Some("B"));
    assert_eq!(powers[1].simple("when"), None);

    let delay = (time, capacitance, time);
    let power = (time, capacitance, energy);
    for ((timing, power_group), arc) in timings.iter().zip(&powers).zip(&output.timing) {
        assert_eq!(timing.simple("related_pin"), Some(arc.related_pin.as_str()));
        assert_eq!(power_group.simple("related_pin"), Some(arc.related_pin.as_str()));
        assert_eq!(timing.simple("timing_sense"), Some("negative_unate"));
        assert_eq!(timing.simple("timing_type"), Some("combinational"));
        for (name, want) in [
            ("cell_rise", &arc.cell_rise),
            ("cell_fall", &arc.cell_fall),
            ("rise_transition", &arc.rise_transition),
            ("fall_transition", &arc.fall_transition),
        ] {
            let found = read_table(timing.groups(name).next().unwrap());
            assert_table(&found, want, delay, name);
        }
        for (name, want) in [("rise_power", &arc.rise_power), ("fall_power", &arc.fall_power)] {
            let found = read_table(power_group.groups(name).next().unwrap());
            assert_table(&found, want, power, name);
        }
    }
}

#[test]
fn sample_values_all_differ() {
    let cell = sample();
    let mut seen = Vec::new();
    for arc in &cell.outputs[0].timing {
        for table in [
            &arc.cell_rise,
            &arc.cell_fall,
            &arc.rise_transition,
            &arc.fall_transition,
            &arc.rise_power,
            &arc.fall_power,
        ] {
            seen.extend(table.values.iter().flatten().copied());
        }
    }
    let count = seen.len();
    seen.sort_by(f64::total_cmp);
    seen.dedup_by(|a, b| close(*a, *b));
    assert_eq!(seen.len(), count);
}

#[test]
fn parse_back_kit_units() {
    let header = kit_header();
    let cell = sample();
    let text = write(&cell, &header, &Corner::REFERENCE);
    let library = liberty::parse(&text, Path::new("parse_back.lib")).unwrap();

    assert_eq!(library.args, ["shard_R_tt"]);
    assert_eq!(liberty::Header::from_library(&library, Path::new("parse_back.lib")).unwrap(), header);
    assert_eq!(library.simple("delay_model"), Some("table_lookup"));
    assert_eq!(number(&library, "nom_voltage"), 0.7);
    assert_eq!(number(&library, "nom_temperature"), 25.0);
    assert_eq!(library.simple("default_operating_conditions"), Some("PVT_0P7V_25C"));
    let conditions = library.group("operating_conditions", "PVT_0P7V_25C").unwrap();
    assert_eq!(number(conditions, "voltage"), 0.7);
    assert_eq!(number(conditions, "temperature"), 25.0);
    let templates: Vec<_> = library.subgroups().filter(|group| group.name.ends_with("_template")).collect();
    assert_eq!(templates.len(), 2);
    assert_eq!(templates[0].simple("variable_1"), Some("input_net_transition"));
    assert_eq!(templates[1].simple("variable_1"), Some("input_transition_time"));

    check_cell(&library, &cell, [1.0, 1.0, 1.0, 1.0]);
}

#[test]
fn parse_back_shipped_header() {
    let header = liberty::shipped_header(Flavour::R).unwrap();
    let cell = sample();
    let text = write(&cell, &header, &Corner::REFERENCE);
    let library = liberty::parse(&text, Path::new("parse_back.lib")).unwrap();
    check_cell(&library, &cell, [1.0, 1.0, 1.0, 1.0]);
}

#[test]
fn parse_back_nanoseconds() {
    let header = liberty::read_header(&case("header_1ns.lib")).unwrap();
    assert_eq!(header.time_unit, "1ns");
    let cell = sample();
    let text = write(&cell, &header, &Corner::REFERENCE);
    let library = liberty::parse(&text, Path::new("parse_back.lib")).unwrap();
    assert_eq!(library.simple("time_unit"), Some("1ns"));
    check_cell(&library, &cell, [1e-3, 1.0, 1.0, 1.0]);

    let rise = library.group("cell", "NAND2_SAMPLE").unwrap().group("pin", "Y").unwrap();
    let rise = read_table(rise.groups("timing").next().unwrap().groups("cell_rise").next().unwrap());
    assert_close(&rise.index_1, &[0.005, 0.01, 0.02], "index_1 in ns");
    assert_close(&rise.values[0], &[0.1, 0.1001234567], "cell_rise in ns");
}

#[test]
fn parse_back_other_units() {
    let mut header = kit_header();
    header.capacitive_load_unit = (1.0, "pf".into());
    header.leakage_power_unit = "1nW".into();
    header.voltage_unit = "1mV".into();
    let cell = sample();
    let text = write(&cell, &header, &Corner::REFERENCE);
    let library = liberty::parse(&text, Path::new("parse_back.lib")).unwrap();
    assert_eq!(number(&library, "nom_voltage"), 700.0);
    // energy unit is 1 pF times (1 mV) squared, which is 1e-18 J
    check_cell(&library, &cell, [1.0, 1e-3, 1e-3, 1e3]);
}

#[test]
fn extrapolated_temperatures() {
    let header = kit_header();
    for (temp, extrapolated) in [(125.0, false), (125.1, true), (-40.0, false), (-40.1, true)] {
        let corner = Corner::new(Process::TT, 0.7, temp).unwrap();
        let text = liberty::write_header(&header, &corner, Flavour::R).unwrap() + liberty::library_end();
        let library = liberty::parse(&text, Path::new("corner.lib")).unwrap();
        let conditions = library.simple("default_operating_conditions").unwrap();
        let comment = library.simple("comment").unwrap();
        assert_eq!(conditions.contains("EXTRAPOLATED"), extrapolated, "{temp}: {conditions}");
        assert_eq!(comment.contains("extrapolated"), extrapolated, "{temp}: {comment}");
        assert!(library.group("operating_conditions", conditions).is_some());
        assert_eq!(number(&library, "nom_temperature"), temp);
    }
    let corner = Corner::new(Process::TT, 0.5, -40.0).unwrap();
    let text = liberty::write_header(&header, &corner, Flavour::SL).unwrap() + liberty::library_end();
    let library = liberty::parse(&text, Path::new("corner.lib")).unwrap();
    assert_eq!(library.args, ["shard_SL_tt_0p50v_m40c"]);
    assert_eq!(library.simple("default_operating_conditions"), Some("PVT_0P5V_M40C"));
}

#[test]
fn writer_rejects_bad_tables() {
    let header = kit_header();

    let mut cell = sample();
    cell.outputs[0].timing[0].cell_fall.values.pop();
    let message = error_text(liberty::write_fragment(&cell, &header));
    assert!(message.contains("cell_fall") && message.contains("NAND2_SAMPLE"), "{message}");

    let mut cell = sample();
    cell.outputs[0].timing[1].rise_power.values[2].push(1.0);
    let message = error_text(liberty::write_fragment(&cell, &header));
    assert!(message.contains("rise_power"), "{message}");

    let mut cell = sample();
    cell.outputs[0].timing[1].fall_transition.values[1][1] = f64::NAN;
    let message = error_text(liberty::write_fragment(&cell, &header));
    assert!(message.contains("NaN"), "{message}");

    let mut cell = sample();
    cell.inputs[1].fall_capacitance = f64::INFINITY;
    assert!(liberty::write_fragment(&cell, &header).is_err());

    let mut cell = sample();
    cell.outputs[0].timing[1].related_pin = "nokit".into();
    let message = error_text(liberty::write_fragment(&cell, &header));
    assert!(message.contains("nokit"), "{message}");

    let mut cell = sample();
    cell.outputs[0].timing[0].side = Some(vec![("nokit".into(), true)]);
    let message = error_text(liberty::write_fragment(&cell, &header));
    assert!(message.contains("nokit"), "{message}");

    let mut cell = sample();
    cell.outputs[0].timing[0].side = Some(Vec::new());
    assert!(liberty::write_fragment(&cell, &header).is_err());

    let mut bad = header.clone();
    bad.time_unit = "1xs".into();
    assert!(liberty::write_fragment(&sample(), &bad).is_err());
    assert!(liberty::write_header(&bad, &Corner::REFERENCE, Flavour::R).is_err());
}

// LEF

#[test]
fn shipped_inverter_area() {
    assert_eq!(lef::area("INVx1_ASAP7_75t_R").unwrap(), 0.162 * 0.27);
    assert_eq!(lef::area("INVx1_ASAP7_75t_L").unwrap(), 0.162 * 0.27);
    assert_eq!(lef::area("INVx1_ASAP7_75t_SL").unwrap(), 0.162 * 0.27);
    assert!(lef::area("nokit").is_err());
    let message = error_text(lef::area("nokit_ASAP7_75t_R"));
    assert!(message.contains("no MACRO nokit_ASAP7_75t_R"), "{message}");
}

#[test]
fn lef_cases() {
    let path = case("cells.lef");
    assert_eq!(lef::cell_area(&path, "WIDE").unwrap(), 0.324 * 0.27);

    let message = error_text(lef::cell_area(&path, "nokit"));
    assert!(message.contains("cells.lef") && message.contains("no MACRO nokit"), "{message}");
    let message = error_text(lef::cell_area(&path, "NOBY"));
    assert!(message.contains("cells.lef:28:"), "{message}");
    let message = error_text(lef::cell_area(&path, "NOSIZE"));
    assert!(message.contains("cells.lef:31:") && message.contains("no SIZE"), "{message}");
    let message = error_text(lef::cell_area(&path, "TWICE"));
    assert!(message.contains("cells.lef:37:"), "{message}");
    let message = error_text(lef::cell_area(&path, "FLAT"));
    assert!(message.contains("cells.lef:41:"), "{message}");
    // the site has a SIZE of its own, which must not be taken for a macro
    assert!(lef::cell_area(&path, "coresite").is_err());

    let message = error_text(lef::cell_area(&case("unterminated.lef"), "WIDE"));
    assert!(message.contains("unterminated.lef:3:"), "{message}");
    let message = error_text(lef::cell_area(&case("nokit.lef"), "WIDE"));
    assert!(message.contains("nokit.lef"), "{message}");
}
