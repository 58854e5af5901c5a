//! Column bit tests

use aglet_char::bench::{self, Cell, Drive, Energy};
use aglet_char::compare::{drawn_area, Area};
use aglet_char::hand;
use aglet_char::netlist::{flatten, read_flat, with_subcircuits};
use aglet_char::spice::{parse_values, Analysis, Corner};
use std::path::{Path, PathBuf};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/compare/column").join(name)
}

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|s| s.to_string()).collect()
}

fn corner() -> Corner {
    Corner { name: "typ_1p20V_25C".to_string(), process: "tt".to_string(), vdd: 1.2, temp: 25.0 }
}

fn column() -> Cell {
    Cell::new("column_cell", &case("column_cell.spice")).unwrap()
}

// cells and their netlists

#[test]
fn column_bit_zero_stands_for_q() {
    let cell = column();
    println!("column: {} bits, output {}, {} netlists", cell.bits, cell.output, cell.netlists.len());
    assert_eq!((cell.drive, cell.bits, cell.output.as_str()), (Drive::Clock, 3, "Q0"));
    assert_eq!(cell.instance("a").unwrap(), "x_a clk d_a q_a q1_a q2_a vdd_a vss column_cell");
    assert_eq!(cell.loads("b", 15e-15), ["cload_b q_b 0 15f", "cload1_b q1_b 0 15f", "cload2_b q2_b 0 15f"]);
    assert_eq!(cell.clock_name(), "CLK");
}

#[test]
fn a_single_cell_keeps_one_load() {
    let cell = Cell::new("pulse_cell", &case("../pulse_cell.spice")).unwrap();
    assert_eq!((cell.bits, cell.output.as_str()), (1, "Q"));
    assert_eq!(cell.loads("a", 15e-15), ["cload_a q_a 0 15f"]);
    assert_eq!(cell.netlists.len(), 1);
}

#[test]
fn numbered_outputs_at_their_limits() {
    // two outputs make a column, one does not, and a gap or a Q beside them fails
    assert_eq!(Cell::new("column_pair", &case("column_gap.spice")).unwrap().bits, 2);
    for name in ["column_single", "column_gap", "column_both"] {
        let error = Cell::new(name, &case("column_gap.spice")).unwrap_err();
        println!("{name}: {error}");
    }
    assert!(Cell::new("column_gap", &case("column_gap.spice")).unwrap_err().0.contains("lack Q1"));
}

#[test]
fn subcircuits_are_included_from_beside_the_netlist() {
    let files = with_subcircuits(&case("column_cell.spice"), "column_cell").unwrap();
    let stems: Vec<String> = files.iter().map(|p| p.file_stem().unwrap().to_string_lossy().into_owned()).collect();
    assert_eq!(stems, ["column_cell", "gen_cell", "latch_cell"]);
    let deck = bench::delay_deck(&column(), &corner(), (bench::SLEW, bench::LOAD)).unwrap();
    assert_eq!(deck.netlists, column().netlists);
}

#[test]
fn a_subcircuit_defined_in_the_same_file_is_not_looked_for() {
    let files = with_subcircuits(&case("column_flat.spice"), "column_flat").unwrap();
    assert_eq!(files, [case("column_flat.spice")]);
}

#[test]
fn a_missing_subcircuit_fails_by_name() {
    let error = with_subcircuits(&case("column_missing.spice"), "column_missing").unwrap_err();
    println!("missing: {error}");
    assert!(error.0.contains("absent_latch") && error.0.contains("absent_latch.spice"), "{error}");
    assert!(Cell::new("column_missing", &case("column_missing.spice")).is_err());
}

// flattening

#[test]
fn flat_column_names_nets_by_instance() {
    let flat = read_flat(&column().netlists, "column_cell").unwrap();
    assert_eq!(flat.transistors.len(), 10 + 3 * 6);
    let t = flat.transistors.iter().find(|t| t.name == "Xbit1.XN1").unwrap();
    assert_eq!((t.drain.as_str(), t.gate.as_str(), t.source.as_str()), ("Xbit1.dn", "P", "Xbit1.x"));
    let input = flat.transistors.iter().find(|t| t.name == "Xbit1.XN0").unwrap();
    assert_eq!(input.gate, "Q0");
    assert_eq!(flat.capacitors[0].a, "P");
}

#[test]
fn garbled_hierarchy_fails() {
    let text = |name: &str| std::fs::read_to_string(case(name)).unwrap();
    let texts = vec![text("column_bad_ports.spice"), text("latch_cell.spice")];
    let error = flatten(&texts, "column_bad_ports").unwrap_err();
    assert!(error.0.contains("connects 5 nets to the 6 ports"), "{error}");
    assert!(flatten(&[text("column_open.spice")], "column_open").unwrap_err().0.contains("no .ends"));
    assert!(flatten(&[text("column_cell.spice")], "column_cell").is_err());
    assert!(flatten(&[text("gen_cell.spice")], "no_such_cell").is_err());
}

// clock energy by hand

#[test]
fn nets_that_follow_the_clock_alone() {
    let flat = read_flat(&column().netlists, "column_cell").unwrap();
    let nets = hand::clocked_nets(&flat, "CLK", "VDD", "VSS").unwrap();

    // the stack node swings part of the way, and every latch node follows D
    assert_eq!(nets.into_iter().collect::<Vec<_>>(), ["P", "PB", "Xgen.clk_b", "Xgen.p_n"]);
    let energy = hand::clocked_energy(&flat, "CLK", "VDD", "VSS", 1.2).unwrap();
    let sum: f64 = energy.nets.iter().map(|n| n.capacitance()).sum();
    assert!((energy.energy - 1.44 * sum).abs() < 1e-24);

    // the 1 fF between P and PB counts on both spines
    let p = energy.nets.iter().find(|n| n.net == "P").unwrap();
    let pb = energy.nets.iter().find(|n| n.net == "PB").unwrap();
    assert!((p.wiring - 1e-15).abs() < 1e-21 && (pb.wiring - 1e-15).abs() < 1e-21);
}

#[test]
fn a_gate_with_a_data_input_does_not_follow_the_clock() {
    let flat = read_flat(&[case("column_flat.spice")], "column_flat").unwrap();
    let nets = hand::clocked_nets(&flat, "CLK", "VDD", "VSS").unwrap();
    assert_eq!(nets.into_iter().collect::<Vec<_>>(), ["clk_b"]);
    let latch = read_flat(&[case("latch_cell.spice")], "latch_cell").unwrap();
    assert!(hand::clocked_nets(&latch, "P", "VDD", "VSS").is_err());
}

// energy and leakage per bit

#[test]
fn energy_per_bit() {
    let column = Energy { supply: 296e-15, pins: vec![("CLK".to_string(), 8.0e-15)] };
    let bit = column.per_bit(8);
    assert!((bit.supply - 37e-15).abs() < 1e-24 && (bit.pin("CLK").unwrap() - 1e-15).abs() < 1e-24);
    assert_eq!(column.per_bit(1), column);
}

#[test]
fn column_energy_log_is_read() {
    let cell = column();
    let required = names(&["steps", "tran_end", "energy", "q_end_a", "pin_energy_vclk"]);
    let text = |name: &str| std::fs::read_to_string(case(name)).unwrap();
    let values = parse_values(&text("energy_column.log"), &required, &[]).unwrap();
    let energy = bench::read_energy(&values, &cell, bench::PATTERNS[4].1, 1.2).unwrap();
    println!("column energy: {:.2} fJ from VDD, {:.2} fJ from CLK", energy.supply * 1e15, energy.clock_pins() * 1e15);
    assert!((energy.pin("CLK").unwrap() - 14.531002e-15).abs() < 1e-21);
    assert!(bench::read_energy(&values, &cell, "1010101010101010", 1.2).is_err());
    assert!(parse_values(&text("energy_column_garbled.log"), &required, &[]).unwrap_err().0.contains("garbled"));
    assert!(parse_values(&text("energy_column_missing.log"), &required, &[]).unwrap_err().0.contains("no value of pin_energy_vclk"));
}

#[test]
fn column_state_takes_one_capture_per_bit() {
    let cell = column();
    let deck = bench::state_deck(&cell, &corner()).unwrap();
    let clock = deck.circuit.iter().find(|l| l.starts_with("vclk")).unwrap();
    let rises = clock.split_whitespace().filter(|w| *w == "1.2").count();
    println!("state: {clock}");

    // each capture holds VDD at both ends of its high phase
    assert_eq!(rises, 2 * cell.bits);
    match deck.analysis {
        Analysis::Transient { stop, step_limit } => {
            assert_eq!(step_limit, bench::STATE_STEPS * 3);
            assert!((stop - 4.0e-9).abs() < 1e-15, "{stop}");
        }
        Analysis::Operating { .. } => panic!("the state deck is a transient"),
    }
    assert!(deck.circuit.iter().any(|l| l == "cload2_b q2_b 0 15f"));
}

// area

fn lef(folder: &Path, name: &str, width: f64) {
    std::fs::create_dir_all(folder).unwrap();
    let text = format!("MACRO {name}\n  CLASS BLOCK ;\n  SIZE {width} BY 41.58 ;\nEND {name}\n");
    std::fs::write(folder.join(format!("{name}.lef")), text).unwrap();
}

#[test]
fn area_from_the_built_lef_before_the_committed_one() {
    let root = std::env::temp_dir().join(format!("aglet_column_area_{}", std::process::id()));
    let (built, committed) = (root.join("build"), root.join("lef"));
    let area = |schematic: bool| drawn_area(&built, &committed, "column_cell", schematic);
    let um2 = |a: Option<Area>| a.map(|a| a.whole * 1e12);

    // neither, then the committed one only, then both in either order of size
    assert_eq!(area(true).unwrap(), None);
    let error = area(false).unwrap_err();
    println!("area: {error}");
    assert!(error.0.contains("neither") && error.0.contains("column_cell.lef"), "{error}");
    lef(&committed, "column_cell", 4.32);
    assert!((um2(area(false).unwrap()).unwrap() - 4.32 * 41.58).abs() < 1e-6);
    lef(&built, "column_cell", 5.28);
    let found = area(false).unwrap().unwrap();
    assert_eq!(found.lef, built.join("column_cell.lef"));
    assert!((found.whole * 1e12 - 5.28 * 41.58).abs() < 1e-6);
    lef(&built, "column_cell", 3.84);
    assert!((um2(area(true).unwrap()).unwrap() - 3.84 * 41.58).abs() < 1e-6);

    // a garbled built LEF fails rather than falling back
    std::fs::write(built.join("column_cell.lef"), "MACRO column_cell\n  SIZE 4.32 BY x ;\nEND column_cell\n").unwrap();
    assert!(area(false).is_err());
    std::fs::remove_dir_all(&root).unwrap();
}

// the generator alone and its replayed pulse

/// A record as `wrdata` writes it, time from zero with the `CLK` edge at 200 ps, and `P` high from 300 ps to 450 ps.
fn record(extra: &str) -> String {
    let mut lines = Vec::new();
    for (time, p) in [(0.0, 0.0), (100.0, 0.0), (300.0, 1.2), (450.0, 0.0), (1099.0, 0.0), (1100.0, 0.0)] {
        lines.push(format!(" {:.10e}  {:.10e}  {:.10e} ", time * 1e-12, p, 1.2 - p));
    }
    lines.push(extra.to_string());
    lines.join("\n")
}

#[test]
fn pulse_record_is_read_from_the_clock_edge() {
    let wave = bench::read_pulse_record(&record("")).unwrap();
    assert_eq!(wave.len(), 6);
    assert!((wave[0].0 + 200e-12).abs() < 1e-18 && (wave[2].0 - 100e-12).abs() < 1e-18);
    assert_eq!((wave[2].1, wave[2].2), (1.2, 0.0));
}

#[test]
fn garbled_pulse_records_fail() {
    for (extra, expected) in [
        (" 1.2e-09 0 1.2 7", "garbled"),
        (" 1.2e-09 0 x", "garbled"),
        (" 1.2e-09 nan 1.2", "garbled"),
        (" 1.0e-09 0 1.2", "back in time"),
        (" 1.1e-09 0 1.2", "back in time"),
    ] {
        let error = bench::read_pulse_record(&record(extra)).unwrap_err();
        println!("record '{extra}': {error}");
        assert!(error.0.contains(expected), "{error}");
    }
    assert!(bench::read_pulse_record(" 0 0 1.2\n").unwrap_err().0.contains("fewer than two"));
    assert!(bench::read_pulse_record("").is_err());
}

#[test]
fn replayed_pulse_sits_on_every_capture() {
    let cell = Cell::new("pulse_cell", &case("../pulse_cell.spice")).unwrap();
    let wave = bench::read_pulse_record(&record("")).unwrap();
    let deck = bench::replayed_delay_deck(&cell, &corner(), (bench::SLEW, bench::LOAD), &wave).unwrap();
    let source = deck.circuit.iter().find(|l| l.starts_with("vp ")).unwrap();
    println!("replay: {source}");

    // captures come a 500 MHz period apart, and the whole record of 900 ps after its edge is kept
    for time in ["100p 0", "300p 1.2", "450p 0", "1100p 0", "2100p 0", "2300p 1.2", "4300p 1.2", "5100p 0"] {
        assert!(source.contains(time), "{time} missing from {source}");
    }
    assert!(source.starts_with("vp p 0 pwl(0 0 100p 0 "));
    assert!(!source.contains("0p 0 -"));
    let complement = deck.circuit.iter().find(|l| l.starts_with("vpb ")).unwrap();
    assert!(complement.contains("2300p 0") && complement.starts_with("vpb pb 0 pwl(0 1.2 "));
    assert!(bench::replayed_delay_deck(&column(), &corner(), (bench::SLEW, bench::LOAD), &wave).is_err());
}

#[test]
fn replay_window_at_its_limit() {
    let cell = Cell::new("pulse_cell", &case("../pulse_cell.spice")).unwrap();
    let source = |wave: &[(f64, f64, f64)]| {
        let deck = bench::replayed_delay_deck(&cell, &corner(), (bench::SLEW, bench::LOAD), wave).unwrap();
        deck.circuit.iter().find(|l| l.starts_with("vp ")).unwrap().clone()
    };
    let wave = |last: f64| vec![(-100e-12, 0.0, 1.2), (0.0, 1.2, 0.0), (last, 0.0, 1.2)];
    // the record keeps 100 ps before its edge and stops one period after, so 1899.9 ps after the edge is kept and 1900 ps is not
    assert!(source(&wave(1899.9e-12)).contains("2099.9p 0"));
    assert!(!source(&wave(1900.0e-12)).contains("2100p 0 2100p"));
    assert_eq!(source(&wave(1900.0e-12)).matches(" 1.2").count(), 3);

    // a record with no point inside the window fails
    assert!(bench::replayed_delay_deck(&cell, &corner(), (bench::SLEW, bench::LOAD), &[(-300e-12, 0.0, 1.2)]).is_err());
}

fn generated_values(width: f64) -> aglet_char::spice::Values {
    let mut values = aglet_char::spice::Values::new();
    for (name, value) in [
        ("generator_delay", 145e-12),
        ("pulse_width", width),
        ("pulse_slew", 88e-12),
        ("complement_delay", 150e-12),
        ("complement_width", 170e-12),
        ("complement_slew", 54e-12),
    ] {
        values.insert(name.to_string(), value);
    }
    values
}

#[test]
fn generated_pulse_at_its_limits() {
    // the deck runs 600 ps past a CLK high phase of 400 ps
    let pulse = bench::read_generated(&generated_values(999e-12), 400e-12).unwrap();
    assert_eq!((pulse.delay, pulse.pb_width), (145e-12, 170e-12));
    assert!(bench::read_generated(&generated_values(1001e-12), 400e-12).is_err());
    assert!(bench::read_generated(&generated_values(-1e-12), 400e-12).is_err());
    assert!(bench::read_generated(&generated_values(0.0), 400e-12).is_err());
}

#[test]
fn generator_deck_loads_and_records_both_spines() {
    let load = bench::LatchLoad { netlist: case("latch_cell.spice"), name: "latch_cell".to_string(), count: 8 };
    let deck = bench::generator_deck(&case("gen_cell.spice"), "gen_cell", &corner(), &load, bench::CLOCK_HIGH).unwrap();
    let text = deck.text(&aglet_char::spice::Models { library: PathBuf::from("/kit/lib"), sections: names(&["mos_tt"]), osdi: vec![] }).unwrap();
    println!("generator deck: {}", deck.title);
    assert!(text.contains("x_g clk p pb vdd_a vss gen_cell"));
    assert!(text.contains("x_l0 vss p pb q_l0 vdd_a vss latch_cell"));
    assert!(text.contains(&format!("wrdata {} v(p) v(pb)", bench::PULSE_RECORD)));
    assert!(text.lines().any(|l| l == "set num_threads=1") && text.contains("stop after"));
    assert!(bench::generator_deck(&case("latch_cell.spice"), "latch_cell", &corner(), &load, bench::CLOCK_HIGH).is_err());
}

#[test]
fn generator_deck_loads_its_spines_with_latches() {
    let load = bench::LatchLoad { netlist: case("latch_cell.spice"), name: "latch_cell".to_string(), count: 8 };
    let deck = bench::generator_deck(&case("gen_cell.spice"), "gen_cell", &corner(), &load, bench::CLOCK_HIGH).unwrap();
    let latches: Vec<&String> = deck.circuit.iter().filter(|l| l.starts_with("x_l")).collect();
    println!("latch loads: {latches:?}");
    assert_eq!(latches.len(), 8);
    assert_eq!(deck.netlists.len(), 2);
    let wrong = bench::LatchLoad { netlist: case("gen_cell.spice"), name: "gen_cell".to_string(), count: 8 };
    assert!(bench::generator_deck(&case("gen_cell.spice"), "gen_cell", &corner(), &wrong, bench::CLOCK_HIGH).is_err());
    let missing = bench::LatchLoad { netlist: case("no_such_latch.spice"), name: "latch_cell".to_string(), count: 8 };
    assert!(bench::generator_deck(&case("gen_cell.spice"), "gen_cell", &corner(), &missing, bench::CLOCK_HIGH).is_err());
}
