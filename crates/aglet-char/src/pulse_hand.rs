//! Pulse width by hand, against a simulation of the generator into eight latches

use crate::error::{Error, Result};
use crate::fail;
use crate::hand::net_capacitance;
use crate::netlist::{read_subckt, Subckt};
use crate::spice::{read_corners, seconds, Analysis, Corner, Deck, Models};
use std::path::{Path, PathBuf};

pub const GENERATOR: &str = "aglet_pulse_gen";
pub const LATCH: &str = "aglet_pulse_latch_1";
pub const LOADS: usize = 8;
pub const CORNER: &str = "typ_1p20V_25C";
/// Hand and simulation agree when they differ by less than this share of the simulation.
pub const TOLERANCE: f64 = 0.40;
const LN2: f64 = std::f64::consts::LN_2;

// nets of the stacked generator as `signoff extract` names them: the nets between rows by their labels, a row's own
// nets after the row's instance in the schematic
const CLOCK_B: &str = "clkb";
const CHAIN_1: &str = "xchain_delay_1";
const CHAIN_B: &str = "dlb";
const CLOCK_T: &str = "clkt";
const CHAIN_T: &str = "xnand_dlt";
const NAND: &str = "pn";

// reference inverter that sets each device's effective resistance: 1 um NMOS, 2 um PMOS, a fixed load and an input
// ramp as slow as the chain's own edges
const REFERENCE_LOAD: f64 = 20e-15;
const REFERENCE_RAMP: f64 = 60e-12;
const REFERENCE_STEPS: usize = 10_000;
const TRANSIENT_STEPS: usize = 20_000;
const STOP: f64 = 4.5e-9;

/// One stage of the path from CLK to the closing edge of P: the net it drives, the device that drives it and its time.
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub net: String,
    pub pmos: bool,
    /// Width of the driving device, in m; series devices count as one of half the width.
    pub width: f64,
    pub capacitance: f64,
    pub delay: f64,
    /// +1 where the stage adds to the width, -1 where it takes from it.
    pub sign: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct HandWidth {
    pub stages: Vec<Stage>,
    pub width: f64,
}

/// Effective switching resistance of a 1 m wide device, NMOS and PMOS, in ohm metres.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Resistances {
    pub nmos: f64,
    pub pmos: f64,
}

/// The time of one stage: ln 2 times the device's effective resistance times the net's capacitance.
pub fn stage_delay(capacitance: f64, width: f64, resistance_metres: f64) -> Result<f64> {
    if !(width > 0.0 && resistance_metres > 0.0 && capacitance > 0.0) {
        fail!("a stage needs a width, a resistance and a capacitance above zero");
    }
    Ok(LN2 * resistance_metres / width * capacitance)
}

/// The effective resistance that gives a reference inverter's measured delay into its load.
pub fn resistance_from_delay(delay: f64, width: f64, load: f64) -> Result<f64> {
    if !(delay > 0.0 && width > 0.0 && load > 0.0) {
        fail!("the reference inverter gave a delay of {:.1} ps", delay * 1e12);
    }
    Ok(delay / (LN2 * load) * width)
}

fn device_width(cell: &Subckt, output: &str, gate: &str, pmos: bool) -> Result<f64> {
    let width: f64 = cell
        .transistors
        .iter()
        .filter(|t| t.gate == gate && t.is_pmos() == pmos && (t.drain == output || t.source == output))
        .map(|t| t.parameter("w").unwrap_or(0.0) * t.parameter("m").unwrap_or(1.0))
        .sum();
    if width <= 0.0 {
        fail!("{}: no {} with its gate on {gate} drives {output}", cell.name, if pmos { "PMOS" } else { "NMOS" });
    }
    Ok(width)
}

/// The pulse width by hand. P opens when CLK has passed its transmission gate, the NAND's series NMOS and the driver's
/// PMOS; it closes when CLK has passed the three chain inverters, the transmission gate, the NAND's PMOS and the
/// driver's NMOS. The transmission gates cancel, so the width is the three chain stages plus the closing NAND and output stages
/// less the opening ones.
pub fn hand_width(generator: &Subckt, latch: &Subckt, resistances: Resistances) -> Result<HandWidth> {
    // load of the P pins that the generator drives
    let pins = LOADS as f64 * net_capacitance(latch, "P")?.capacitance();

    let stage = |net: &str, gate: &str, pmos: bool, series: bool, extra: f64, sign: f64| -> Result<Stage> {
        let mut width = device_width(generator, net, gate, pmos)?;
        if series {
            width /= 2.0;
        }
        let capacitance = net_capacitance(generator, net)?.capacitance() + extra;
        let resistance = if pmos { resistances.pmos } else { resistances.nmos };
        let delay = stage_delay(capacitance, width, resistance)?;
        Ok(Stage { net: net.to_string(), pmos, width, capacitance, delay, sign })
    };
    let stages = vec![
        // chain from CLK to the closing input of the NAND
        stage(CLOCK_B, "CLK", false, false, 0.0, 1.0)?,
        stage(CHAIN_1, CLOCK_B, true, false, 0.0, 1.0)?,
        stage(CHAIN_B, CHAIN_1, false, false, 0.0, 1.0)?,
        // closing: the NAND output rises through one PMOS, P falls through the driver's NMOS
        stage(NAND, CHAIN_T, true, false, 0.0, 1.0)?,
        stage("P", NAND, false, false, pins, 1.0)?,
        // opening: the NAND output falls through two NMOS in series, P rises through the driver's PMOS
        stage(NAND, CLOCK_T, false, true, 0.0, -1.0)?,
        stage("P", NAND, true, false, pins, -1.0)?,
    ];
    let width: f64 = stages.iter().map(|s| s.sign * s.delay).sum();
    if width <= 0.0 {
        fail!("{}: the hand width comes out at {:.1} ps, no pulse", generator.name, width * 1e12);
    }
    Ok(HandWidth { stages, width })
}

pub fn agrees(hand: f64, simulated: f64) -> bool {
    simulated > 0.0 && ((hand - simulated) / simulated).abs() <= TOLERANCE
}

/// The reference inverter, falling and rising once into its load.
fn reference_deck(corner: &Corner) -> Deck {
    let vdd = corner.vdd;
    let ramp = seconds(REFERENCE_RAMP);
    Deck {
        title: "reference inverter for the stage resistances".to_string(),
        corner: corner.clone(),
        netlists: Vec::new(),
        circuit: vec![
            format!("vdd vdd 0 {vdd}"),
            format!("vin in 0 pulse(0 {vdd} 200p {ramp} {ramp} 400p 1n)"),
            "xn out in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1".to_string(),
            "xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1".to_string(),
            format!("cload out 0 {}", REFERENCE_LOAD),
        ],
        analysis: Analysis::Transient { stop: 1e-9, step_limit: REFERENCE_STEPS },
        control: vec![
            format!("meas tran out_fall trig v(in) val={} rise=1 targ v(out) val={} fall=1", vdd / 2.0, vdd / 2.0),
            format!("meas tran out_rise trig v(in) val={} fall=1 targ v(out) val={} rise=1", vdd / 2.0, vdd / 2.0),
            "let fall_delay = out_fall".to_string(),
            "let rise_delay = out_rise".to_string(),
        ],
        required: vec!["fall_delay".to_string(), "rise_delay".to_string()],
        optional: Vec::new(),
    }
}

/// The generator into eight latches, the same circuit as the pulse_gen bench, with P measured on its second pulse.
fn width_deck(corner: &Corner, generator: &Path, latch: &Path) -> Deck {
    let vdd = corner.vdd;
    let mut circuit = vec![
        format!("vdd VDD 0 {vdd}"),
        "vss VSS 0 0".to_string(),
        format!("vclk CLK 0 pulse(0 {vdd} 0.5n 31p 31p 0.969n 2n)"),
        format!("xgen CLK P PB VDD VSS {GENERATOR}"),
    ];
    circuit.extend((0..LOADS).map(|bit| format!("xbit{bit} VSS P PB q{bit} VDD VSS {LATCH}")));
    Deck {
        title: "pulse width of the generator into eight latches".to_string(),
        corner: corner.clone(),
        netlists: vec![generator.to_path_buf(), latch.to_path_buf()],
        circuit,
        analysis: Analysis::Transient { stop: STOP, step_limit: TRANSIENT_STEPS },
        control: vec![
            format!("meas tran p_rise when v(P)={} rise=1 td={}", vdd / 2.0, seconds(2.4e-9)),
            format!("meas tran p_fall when v(P)={} fall=1 td={}", vdd / 2.0, seconds(2.4e-9)),
            "let width = p_fall - p_rise".to_string(),
        ],
        required: vec!["width".to_string()],
        optional: Vec::new(),
    }
}

pub struct Options {
    pub limits: PathBuf,
    pub extracted: PathBuf,
    pub out: PathBuf,
}

/// Hand width beside the simulated one at the typical corner, written as a short page; disagreement fails.
pub fn run(options: &Options) -> Result<(HandWidth, f64)> {
    let corner = read_corners(&options.limits, &[CORNER])?.remove(0);
    let models = Models::from_environment()?;
    // decks run in their own folders, so the netlists are named by absolute paths
    let absolute = |path: PathBuf| std::fs::canonicalize(&path).map_err(|e| Error(format!("{}: {e}", path.display())));
    let generator_path = absolute(options.extracted.join(format!("{GENERATOR}.spice")))?;
    let latch_path = absolute(options.extracted.join(format!("{LATCH}.spice")))?;
    let generator = read_subckt(&generator_path, GENERATOR)?;
    let latch = read_subckt(&latch_path, LATCH)?;

    // stage resistances from the reference inverter, then the hand width
    let values = reference_deck(&corner).run(&models, &options.out.join("reference"))?;
    let resistances = Resistances {
        nmos: resistance_from_delay(values["fall_delay"], 1e-6, REFERENCE_LOAD)?,
        pmos: resistance_from_delay(values["rise_delay"], 2e-6, REFERENCE_LOAD)?,
    };
    let hand = hand_width(&generator, &latch, resistances)?;

    // the same circuit simulated
    let values = width_deck(&corner, &generator_path, &latch_path).run(&models, &options.out.join("width"))?;
    let simulated = values["width"];
    let verdict = if agrees(hand.width, simulated) { "agrees" } else { "disagrees" };

    let mut page = vec![
        format!("Pulse width of {GENERATOR} into {LOADS} {LATCH} at {CORNER}, by hand and simulated on the extracted netlists."),
        String::new(),
        format!(
            "Effective resistance from a reference inverter (1 um NMOS, 2 um PMOS, {:.0} fF, {:.0} ps input ramp): NMOS {:.2} kohm um, PMOS {:.2} kohm um.",
            REFERENCE_LOAD * 1e15,
            REFERENCE_RAMP * 1e12,
            resistances.nmos * 1e3,
            resistances.pmos * 1e3
        ),
        String::new(),
        "| Stage | Net | Device | Width (um) | Load (fF) | Time (ps) | Counts |".to_string(),
        "|---|---|---|---|---|---|---|".to_string(),
    ];
    for (i, stage) in hand.stages.iter().enumerate() {
        page.push(format!(
            "| {} | {} | {} | {:.2} | {:.2} | {:.1} | {} |",
            i + 1,
            stage.net,
            if stage.pmos { "PMOS" } else { "NMOS" },
            stage.width * 1e6,
            stage.capacitance * 1e15,
            stage.delay * 1e12,
            if stage.sign > 0.0 { "adds" } else { "takes" }
        ));
    }
    page.push(String::new());
    page.push(format!("Hand width {:.1} ps, simulated {:.1} ps: {verdict} within {:.0}%.", hand.width * 1e12, simulated * 1e12, TOLERANCE * 100.0));
    std::fs::create_dir_all(&options.out).map_err(|e| Error(format!("{}: {e}", options.out.display())))?;
    let report = options.out.join("pulse_hand.md");
    std::fs::write(&report, page.join("\n") + "\n").map_err(|e| Error(format!("{}: {e}", report.display())))?;
    println!("pulse width by hand {:.1} ps, simulated {:.1} ps: {verdict}", hand.width * 1e12, simulated * 1e12);
    if !agrees(hand.width, simulated) {
        fail!("the hand pulse width {:.1} ps and the simulated {:.1} ps differ by more than {:.0}%", hand.width * 1e12, simulated * 1e12, TOLERANCE * 100.0);
    }
    Ok((hand, simulated))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::parse_subckt;

    const GEN: &str = ".subckt aglet_pulse_gen CLK P PB VDD VSS
XN0 clkb CLK VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XP0 clkb CLK VDD VDD sg13_lv_pmos w=1.1u l=0.13u
XN1 xchain_delay_1 clkb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP1 xchain_delay_1 clkb VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN2 dlb xchain_delay_1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP2 dlb xchain_delay_1 VDD VDD sg13_lv_pmos w=0.74u l=0.13u
XN4 pn clkt stack VSS sg13_lv_nmos w=1u l=0.13u
XN5 stack xnand_dlt VSS VSS sg13_lv_nmos w=1u l=0.13u
XP4 pn clkt VDD VDD sg13_lv_pmos w=1u l=0.13u
XP5 pn xnand_dlt VDD VDD sg13_lv_pmos w=1u l=0.13u
XN8 P pn VSS VSS sg13_lv_nmos w=1.6u l=0.13u
XP8 P pn VDD VDD sg13_lv_pmos w=2.2u l=0.13u
XN10 CLK VDD clkt VSS sg13_lv_nmos w=0.5u l=0.13u
XN11 dlb VDD xnand_dlt VSS sg13_lv_nmos w=0.5u l=0.13u
C1 clkb VSS 1f
C2 xchain_delay_1 VSS 1f
C3 dlb VSS 1f
C4 pn VSS 1f
.ends
";
    const LATCH_TEXT: &str = ".subckt aglet_pulse_latch_1 D P PB Q VDD VSS
XN1 dn P x VSS sg13_lv_nmos w=0.42u l=0.13u
XP2 x P kp VDD sg13_lv_pmos w=0.74u l=0.13u
.ends
";
    const RESISTANCES: Resistances = Resistances { nmos: 4e-3, pmos: 8e-3 };

    #[test]
    fn stage_delay_scales_with_load_and_against_width() {
        let base = stage_delay(2e-15, 1e-6, 4e-3).unwrap();
        assert!((stage_delay(4e-15, 1e-6, 4e-3).unwrap() / base - 2.0).abs() < 1e-12);
        assert!((stage_delay(2e-15, 2e-6, 4e-3).unwrap() / base - 0.5).abs() < 1e-12);
        assert!((base - LN2 * 4e3 * 2e-15).abs() < 1e-18);
        assert!(stage_delay(0.0, 1e-6, 4e-3).is_err());
    }

    #[test]
    fn resistance_from_the_reference_delay_gives_it_back() {
        let r = resistance_from_delay(30e-12, 1e-6, 20e-15).unwrap();
        assert!((stage_delay(20e-15, 1e-6, r).unwrap() - 30e-12).abs() < 1e-18);
        assert!(resistance_from_delay(-1e-12, 1e-6, 20e-15).is_err());
    }

    #[test]
    fn hand_width_sums_the_chain_and_the_difference_of_the_edges() {
        let generator = parse_subckt(GEN, GENERATOR).unwrap();
        let latch = parse_subckt(LATCH_TEXT, LATCH).unwrap();
        let hand = hand_width(&generator, &latch, RESISTANCES).unwrap();
        assert_eq!(hand.stages.len(), 7);
        let chain: f64 = hand.stages[..3].iter().map(|s| s.delay).sum();
        assert!(chain > 0.0 && hand.width > 0.0);
        let sum: f64 = hand.stages.iter().map(|s| s.sign * s.delay).sum();
        assert!((sum - hand.width).abs() < 1e-18);

        // a weaker PMOS lengthens the chain's rising stage and the closing NAND stage
        let weak = hand_width(&generator, &latch, Resistances { nmos: 4e-3, pmos: 16e-3 }).unwrap();
        assert!(weak.stages[1].delay > hand.stages[1].delay * 1.99);
    }

    #[test]
    fn missing_net_or_device_fails() {
        let latch = parse_subckt(LATCH_TEXT, LATCH).unwrap();
        let generator = parse_subckt(&GEN.replace("XN2 dlb xchain_delay_1", "XN2 dlx xchain_delay_1"), GENERATOR).unwrap();
        assert!(hand_width(&generator, &latch, RESISTANCES).unwrap_err().to_string().contains("dlb"));
        let bare = parse_subckt(".subckt aglet_pulse_latch_1 D P PB Q VDD VSS\n.ends\n", LATCH).unwrap();
        let generator = parse_subckt(GEN, GENERATOR).unwrap();
        assert!(hand_width(&generator, &bare, RESISTANCES).is_err());
    }

    #[test]
    fn agreement_at_the_tolerance_and_a_factor_of_two() {
        assert!(agrees(100e-12 * (1.0 + TOLERANCE - 0.01), 100e-12));
        assert!(!agrees(100e-12 * (1.0 + TOLERANCE + 0.01), 100e-12));
        assert!(agrees(100e-12 * (1.0 - TOLERANCE + 0.01), 100e-12));
        assert!(!agrees(200e-12, 100e-12) && !agrees(50e-12, 100e-12));
        assert!(!agrees(100e-12, 0.0));
    }
}
