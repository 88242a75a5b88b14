use std::collections::BTreeSet;
use std::path::Path;

mod common;

use common::{case, close, error_text, kit_header};
use shard::kit::{Corner, Flavour, Process};
use shard::liberty;
use shard::logic::Sense;
use shard::shipped::{self, Group, Header};
use shard::tables::{CellTables, InputPin, LeakageState, OutputPin, Table, TimingArc};

fn assert_close(found: &[f64], want: &[f64], what: &str) {
    assert_eq!(found.len(), want.len(), "{what}: {found:?} against {want:?}");
    for (f, w) in found.iter().zip(want) {
        assert!(close(*f, *w), "{what}: {found:?} against {want:?}");
    }
}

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
            max_transition: 20.0,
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
    let sizes = liberty::table_sizes(&[cell]);
    let mut text = liberty::write_header(header, corner, Flavour::R, &sizes).unwrap();
    text.push_str(&liberty::write_fragment(cell, header).unwrap());
    text.push_str(liberty::library_end());
    text
}

fn number(group: &Group, name: &str) -> f64 {
    shipped::parse_number(group.simple(name).unwrap_or_else(|| panic!("no {name}"))).unwrap()
}

fn read_table(group: &Group) -> Table {
    let axis = |name: &str| shipped::parse_numbers(&group.complex(name).unwrap().join(",")).unwrap();
    let rows = group.complex("values").unwrap();
    Table {
        index_1: axis("index_1"),
        index_2: axis("index_2"),
        values: rows.iter().map(|row| shipped::parse_numbers(row).unwrap()).collect(),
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
        assert!(close(number(pin, "max_transition"), cell.outputs[0].max_transition * time));
    }

    let output = &cell.outputs[0];
    let pin = group.group("pin", "Y").unwrap();
    assert_eq!(pin.simple("function"), Some("!(A & B)"));
    assert!(close(number(pin, "max_capacitance"), output.max_capacitance * capacitance));
    assert!(close(number(pin, "max_transition"), output.max_transition * time));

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
    let library = shipped::parse(&text, Path::new("parse_back.lib")).unwrap();

    assert_eq!(library.args, ["shard_R_tt"]);
    assert_eq!(shipped::Header::from_library(&library, Path::new("parse_back.lib")).unwrap(), header);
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
    let header = shipped::shipped_header(Flavour::R).unwrap();
    let cell = sample();
    let text = write(&cell, &header, &Corner::REFERENCE);
    let library = shipped::parse(&text, Path::new("parse_back.lib")).unwrap();
    check_cell(&library, &cell, [1.0, 1.0, 1.0, 1.0]);
}

#[test]
fn parse_back_nanoseconds() {
    let header = shipped::read_header(&case("header_1ns.lib")).unwrap();
    assert_eq!(header.time_unit, "1ns");
    let cell = sample();
    let text = write(&cell, &header, &Corner::REFERENCE);
    let library = shipped::parse(&text, Path::new("parse_back.lib")).unwrap();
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
    let library = shipped::parse(&text, Path::new("parse_back.lib")).unwrap();
    assert_eq!(number(&library, "nom_voltage"), 700.0);
    // energy unit is 1 pF times (1 mV) squared, which is 1e-18 J
    check_cell(&library, &cell, [1.0, 1e-3, 1e-3, 1e3]);
}

fn square() -> BTreeSet<(usize, usize)> {
    BTreeSet::from([(7, 7)])
}

#[test]
fn templates_match_every_table_size() {
    let header = kit_header();
    let cell = sample();
    let mut wide = sample();
    wide.cell = "NAND2_WIDE".into();
    let timing = &mut wide.outputs[0].timing[0];
    for table in [
        &mut timing.cell_rise,
        &mut timing.cell_fall,
        &mut timing.rise_transition,
        &mut timing.fall_transition,
        &mut timing.rise_power,
        &mut timing.fall_power,
    ] {
        table.index_2.push(table.index_2.last().unwrap() * 2.0);
        for row in &mut table.values {
            row.push(row.last().unwrap() + 1.0);
        }
    }
    let sizes = liberty::table_sizes(&[&cell, &wide]);
    assert_eq!(sizes.len(), 2, "{sizes:?}");
    let mut text = liberty::write_header(&header, &Corner::REFERENCE, Flavour::R, &sizes).unwrap();
    text.push_str(&liberty::write_fragment(&cell, &header).unwrap());
    text.push_str(&liberty::write_fragment(&wide, &header).unwrap());
    text.push_str(liberty::library_end());
    let library = shipped::parse(&text, Path::new("sizes.lib")).unwrap();

    // every table names a template of its own size
    let mut checked = 0;
    for cell in library.groups("cell") {
        for pin in cell.groups("pin") {
            for timing in pin.groups("timing") {
                for table in timing.subgroups() {
                    let template = &table.args[0];
                    let declared = library
                        .groups("lu_table_template")
                        .chain(library.groups("power_lut_template"))
                        .find(|t| &t.args[0] == template)
                        .unwrap_or_else(|| panic!("{template} is not declared"));
                    let count = |group: &Group, name: &str| group.complex(name).unwrap().join(",").split(',').count();
                    assert_eq!(count(declared, "index_1"), count(table, "index_1"), "{template}");
                    assert_eq!(count(declared, "index_2"), count(table, "index_2"), "{template}");
                    checked += 1;
                }
            }
        }
    }
    assert!(checked > 0);
}

#[test]
fn extrapolated_temperatures() {
    let header = kit_header();
    for (temp, extrapolated) in [(125.0, false), (125.1, true), (-40.0, false), (-40.1, true)] {
        let corner = Corner::new(Process::TT, 0.7, temp).unwrap();
        let text = liberty::write_header(&header, &corner, Flavour::R, &square()).unwrap() + liberty::library_end();
        let library = shipped::parse(&text, Path::new("corner.lib")).unwrap();
        let conditions = library.simple("default_operating_conditions").unwrap();
        let comment = library.simple("comment").unwrap();
        assert_eq!(conditions.contains("EXTRAPOLATED"), extrapolated, "{temp}: {conditions}");
        assert_eq!(comment.contains("extrapolated"), extrapolated, "{temp}: {comment}");
        assert!(library.group("operating_conditions", conditions).is_some());
        assert_eq!(number(&library, "nom_temperature"), temp);
    }
    let corner = Corner::new(Process::TT, 0.5, -40.0).unwrap();
    let text = liberty::write_header(&header, &corner, Flavour::SL, &square()).unwrap() + liberty::library_end();
    let library = shipped::parse(&text, Path::new("corner.lib")).unwrap();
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
    assert!(liberty::write_header(&bad, &Corner::REFERENCE, Flavour::R, &square()).is_err());
    assert!(liberty::write_header(&header, &Corner::REFERENCE, Flavour::R, &BTreeSet::new()).is_err());
}

#[test]
fn max_transition_is_the_last_slew_breakpoint() {
    let header = kit_header();
    let written = |cell: &CellTables| liberty::write_fragment(cell, &header);

    // six digits as written decide, so 20.00001 reads as 20 and 20.0001 does not
    for (limit, accepted) in [(20.0, true), (20.00001, true), (20.0001, false), (19.9999, false), (40.0, false)] {
        let mut cell = sample();
        cell.outputs[0].max_transition = limit;
        assert_eq!(written(&cell).is_ok(), accepted, "{limit}");
    }

    let mut cell = sample();
    cell.outputs[0].max_transition = 20.0001;
    let message = error_text(written(&cell));
    assert!(message.contains("NAND2_SAMPLE") && message.contains("20.0001") && message.contains("cell_rise"), "{message}");

    let mut cell = sample();
    cell.outputs[0].timing[1].fall_power.index_1[2] = 24.0;
    let message = error_text(written(&cell));
    assert!(message.contains("fall_power in the arc from B"), "{message}");

    for limit in [0.0, -20.0, f64::NAN, f64::INFINITY] {
        let mut cell = sample();
        cell.outputs[0].max_transition = limit;
        assert!(written(&cell).is_err(), "{limit}");
    }
}

#[test]
fn outputs_share_one_max_transition() {
    let header = kit_header();
    let with_outputs = |limits: [f64; 2]| {
        let mut cell = sample();
        let mut second = cell.outputs[0].clone();
        second.name = "Z".into();
        cell.outputs.push(second);
        for (output, limit) in cell.outputs.iter_mut().zip(limits) {
            output.max_transition = limit;
            for arc in &mut output.timing {
                for table in [
                    &mut arc.cell_rise,
                    &mut arc.cell_fall,
                    &mut arc.rise_transition,
                    &mut arc.fall_transition,
                    &mut arc.rise_power,
                    &mut arc.fall_power,
                ] {
                    *table.index_1.last_mut().unwrap() = limit;
                }
            }
        }
        liberty::write_fragment(&cell, &header)
    };

    let text = with_outputs([20.0, 20.0]).unwrap();
    assert_eq!(text.matches("max_transition : 20;").count(), 4, "{text}");
    for limits in [[20.0, 40.0], [40.0, 20.0]] {
        let message = error_text(with_outputs(limits));
        assert!(message.contains("pin Y (") && message.contains("pin Z (") && message.contains("differ"), "{message}");
    }

    let mut cell = sample();
    cell.outputs.clear();
    let message = error_text(liberty::write_fragment(&cell, &header));
    assert!(message.contains("no output pin"), "{message}");
}
