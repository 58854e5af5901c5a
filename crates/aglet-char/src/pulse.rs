//! Pulse bench of the pulsed column

use crate::error::{Error, Result};
use crate::fail;
use crate::spice::{parse_values, Values};
use std::path::Path;
use std::process::Command;

pub const COLUMN: &str = "aglet_sipo_pulsed";
pub const BITS: usize = 8;
/// Bits whose P and PB pins are probed: the first and the last of the column.
pub const PROBED: [usize; 2] = [0, BITS - 1];

// 500 MHz clock, 18.6 ps from 20% to 80%, measured on its third pulse
pub const PERIOD: f64 = 2e-9;
pub const RAMP: f64 = 31e-12;
pub const FIRST_EDGE: f64 = 0.5e-9;
pub const MEASURED_CYCLE: usize = 2;
pub const STOP: f64 = 6.5e-9;
pub const STEP_LIMIT: usize = 40_000;

/// Where a bit's P and PB pins are in the netlist: the node names to probe under the column instance.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pins {
    pub p: String,
    pub pb: String,
}

fn is_piece_of(node: &str, net: &str) -> bool {
    let node = node.to_lowercase();
    node == net || node.strip_prefix(net).is_some_and(|rest| rest.starts_with("__"))
}

/// Instance lines of subcircuit `name` as words, continuation lines joined.
fn body(text: &str, name: &str) -> Result<Vec<Vec<String>>> {
    let mut lines: Vec<String> = Vec::new();
    for line in text.lines() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest.trim());
            }
            (Some(_), None) => fail!("a continuation line opens the netlist"),
            (None, _) => lines.push(line.to_string()),
        }
    }
    let mut inside = false;
    let mut found = Vec::new();
    for line in lines {
        let words: Vec<String> = line.split_whitespace().map(str::to_string).collect();
        let first = words[0].to_lowercase();
        if !inside {
            inside = first == ".subckt" && words.get(1).is_some_and(|w| w.eq_ignore_ascii_case(name));
            continue;
        }
        if first == ".ends" {
            return Ok(found);
        }
        found.push(words);
    }
    if inside {
        fail!("subcircuit {name} has no .ends");
    }
    fail!("no subcircuit {name}")
}

/// The P and PB nodes at bit `bit` of the column: the gates of the bit's input transmission gate in a flat
/// netlist, or the column's own P and PB where the netlist keeps each latch as an instance. A net that the extraction
/// splits into pieces with wire resistance keeps its name before `__` on every piece.
pub fn pins(text: &str, bit: usize) -> Result<Pins> {
    let lines = body(text, COLUMN)?;
    let instance = format!("xbit{bit}");
    let hierarchical = lines.iter().any(|w| w[0].eq_ignore_ascii_case(&instance) && w.last().is_some_and(|m| m.eq_ignore_ascii_case("aglet_pulse_latch_1")));
    if hierarchical {
        return Ok(Pins { p: "P".to_string(), pb: "PB".to_string() });
    }

    // the storage node of the bit, as the flat extraction names it
    let storage = format!("xbit{bit}_x");
    let mut p = None;
    let mut pb = None;
    for words in &lines {
        if words.len() < 6 || !words[0].to_lowercase().starts_with('x') {
            continue;
        }
        let model = words[5].to_lowercase();
        let (drain, gate, source) = (&words[1], &words[2], &words[3]);
        let input = format!("xbit{bit}_dn");
        let between = (is_piece_of(drain, &storage) && is_piece_of(source, &input)) || (is_piece_of(source, &storage) && is_piece_of(drain, &input));
        if !between {
            continue;
        }
        if model == "sg13_lv_nmos" && is_piece_of(gate, "p") {
            p = Some(gate.clone());
        }
        if model == "sg13_lv_pmos" && is_piece_of(gate, "pb") {
            pb = Some(gate.clone());
        }
    }
    match (p, pb) {
        (Some(p), Some(pb)) => Ok(Pins { p, pb }),
        _ => fail!("{COLUMN}: no input transmission gate of bit {bit} between {instance}_dn and {storage} with its gates on P and PB"),
    }
}

/// Edge times and extremes of one bit's P and PB in one pulse, in seconds and volts.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edges {
    pub p_rise: f64,
    pub p_fall: f64,
    pub pb_fall: f64,
    pub pb_rise: f64,
    pub p_peak: f64,
    pub pb_dip: f64,
}

/// Figures of one bit: width in ps, heights in % of VDD, skews in % of the width.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct BitFigures {
    pub width_ps: f64,
    pub height_pct: f64,
    pub pb_height_pct: f64,
    pub skew_open_pct: f64,
    pub skew_close_pct: f64,
}

pub fn bit_figures(edges: Edges, vdd: f64) -> Result<BitFigures> {
    let width = edges.p_fall - edges.p_rise;
    if !(width > 0.0) {
        fail!("P falls at {:.1} ps, not after it rises at {:.1} ps", edges.p_fall * 1e12, edges.p_rise * 1e12);
    }
    if !(edges.pb_rise > edges.pb_fall) {
        fail!("PB rises at {:.1} ps, not after it falls at {:.1} ps", edges.pb_rise * 1e12, edges.pb_fall * 1e12);
    }
    Ok(BitFigures {
        width_ps: width * 1e12,
        height_pct: edges.p_peak / vdd * 100.0,
        pb_height_pct: (vdd - edges.pb_dip) / vdd * 100.0,
        skew_open_pct: (edges.pb_fall - edges.p_rise).abs() / width * 100.0,
        skew_close_pct: (edges.pb_rise - edges.p_fall).abs() / width * 100.0,
    })
}

/// The larger skew of either edge at any probed bit.
pub fn worst_skew(bits: &[BitFigures]) -> Result<f64> {
    bits.iter()
        .flat_map(|b| [b.skew_open_pct, b.skew_close_pct])
        .fold(None, |worst: Option<f64>, s| Some(worst.map_or(s, |w| w.max(s))))
        .ok_or_else(|| Error("no bit was probed".to_string()))
}

fn tag(bit: usize) -> String {
    format!("b{bit}")
}

/// The deck: the column under a 500 MHz clock with alternating data, P and PB measured at the probed bits.
pub fn deck(header: &Path, netlist: &Path, osdi: &[std::path::PathBuf], vdd: f64, probes: &[(usize, Pins)]) -> String {
    let mut lines = vec![
        format!("* pulse: P and PB of {COLUMN} at its first and last bit"),
        format!(".include {}", header.display()),
        format!(".include {}", netlist.display()),
        String::new(),
        "* supplies, clock and alternating data".to_string(),
        format!("vdd VDD 0 {vdd}"),
        "vss VSS 0 0".to_string(),
        format!("vclk CLK 0 pulse(0 {vdd} {}p {}p {}p {}p {}p)", FIRST_EDGE * 1e12, RAMP * 1e12, RAMP * 1e12, (PERIOD / 2.0 - RAMP) * 1e12, PERIOD * 1e12),
        format!(
            "vd D 0 pulse(0 {vdd} {}p {}p {}p {}p {}p)",
            (FIRST_EDGE + PERIOD / 2.0) * 1e12,
            RAMP * 1e12,
            RAMP * 1e12,
            (PERIOD - RAMP) * 1e12,
            2.0 * PERIOD * 1e12
        ),
        format!("xdut CLK D {} VDD VSS {COLUMN}", (0..BITS).map(|b| format!("q{b}")).collect::<Vec<_>>().join(" ")),
        String::new(),
        ".control".to_string(),
    ];
    lines.extend(osdi.iter().map(|path| format!("pre_osdi '{}'", path.display())));
    lines.extend([
        "set num_threads=1".to_string(),
        "set numdgt=10".to_string(),
        format!("stop after {STEP_LIMIT}"),
        format!("tran 1p {}p 0 10p", STOP * 1e12),
        "let steps = length(time)".to_string(),
        "let tran_end = time[length(time) - 1]".to_string(),
        "print steps".to_string(),
        "print tran_end".to_string(),
    ]);
    let from = FIRST_EDGE + MEASURED_CYCLE as f64 * PERIOD - 0.1e-9;
    let to = from + PERIOD;
    let half = vdd / 2.0;
    lines.push(format!("meas tran supply find v(VDD) at={}p", from * 1e12));
    for (bit, pins) in probes {
        let t = tag(*bit);
        let (p, pb) = (format!("v(xdut.{})", pins.p), format!("v(xdut.{})", pins.pb));
        let td = format!("td={}p", from * 1e12);
        lines.push(format!("meas tran {t}_p_rise when {p}={half} rise=1 {td}"));
        lines.push(format!("meas tran {t}_p_fall when {p}={half} fall=1 {td}"));
        lines.push(format!("meas tran {t}_pb_fall when {pb}={half} fall=1 {td}"));
        lines.push(format!("meas tran {t}_pb_rise when {pb}={half} rise=1 {td}"));

        // max and min print their time too, so each is printed again alone
        lines.push(format!("meas tran {t}_p_top max {p} from={}p to={}p", from * 1e12, to * 1e12));
        lines.push(format!("meas tran {t}_pb_bottom min {pb} from={}p to={}p", from * 1e12, to * 1e12));
        lines.push(format!("let {t}_p_peak = {t}_p_top"));
        lines.push(format!("let {t}_pb_dip = {t}_pb_bottom"));
        lines.push(format!("print {t}_p_peak"));
        lines.push(format!("print {t}_pb_dip"));
    }
    lines.push(".endc".to_string());
    lines.push(".end".to_string());
    lines.join("\n") + "\n"
}

fn names(probes: &[(usize, Pins)]) -> Vec<String> {
    let mut names = vec!["steps".to_string(), "tran_end".to_string(), "supply".to_string()];
    for (bit, _) in probes {
        for edge in ["p_rise", "p_fall", "pb_fall", "pb_rise", "p_peak", "pb_dip"] {
            names.push(format!("{}_{edge}", tag(*bit)));
        }
    }
    names
}

/// The figures of a finished run's log, as `name = value` lines for signoff.
pub fn figures(log: &str, probes: &[(usize, Pins)]) -> Result<Vec<(String, f64)>> {
    let values: Values = parse_values(log, &names(probes), &[])?;
    if values["tran_end"] < STOP * (1.0 - 1e-6) {
        fail!("the transient stopped at {:.1} ps of {:.1} ps", values["tran_end"] * 1e12, STOP * 1e12);
    }
    let vdd = values["supply"];
    let mut out = Vec::new();
    let mut bits = Vec::new();
    for (bit, _) in probes {
        let t = tag(*bit);
        let get = |edge: &str| values[&format!("{t}_{edge}")];
        let edges = Edges {
            p_rise: get("p_rise"),
            p_fall: get("p_fall"),
            pb_fall: get("pb_fall"),
            pb_rise: get("pb_rise"),
            p_peak: get("p_peak"),
            pb_dip: get("pb_dip"),
        };
        let figures = bit_figures(edges, vdd).map_err(|e| Error(format!("bit {bit}: {e}")))?;
        let place = if *bit == 0 { "first" } else { "last" };
        out.push((format!("width_{place}_ps"), figures.width_ps));
        out.push((format!("height_{place}_pct"), figures.height_pct));
        out.push((format!("pb_height_{place}_pct"), figures.pb_height_pct));
        out.push((format!("skew_open_{place}_pct"), figures.skew_open_pct));
        out.push((format!("skew_close_{place}_pct"), figures.skew_close_pct));
        bits.push(figures);
    }
    out.push(("skew_pct".to_string(), worst_skew(&bits)?));
    if let Some(last) = bits.last() {
        out.push(("height_pct".to_string(), last.height_pct));
    }
    Ok(out)
}

/// Run the bench once at the corner and seed that signoff set, printing the figures.
pub fn run(header: &Path, netlist: &Path, dir: &Path, vdd: f64) -> Result<Vec<(String, f64)>> {
    let text = std::fs::read_to_string(netlist).map_err(|e| Error(format!("{}: {e}", netlist.display())))?;
    let mut probes = Vec::new();
    for bit in PROBED {
        probes.push((bit, pins(&text, bit).map_err(|e| Error(format!("{}: {e}", netlist.display())))?));
    }
    let deck_path = dir.join("pulse.sp");
    let models = crate::spice::Models::from_environment()?;
    std::fs::write(&deck_path, deck(header, netlist, &models.osdi, vdd, &probes)).map_err(|e| Error(format!("{}: {e}", deck_path.display())))?;
    eprintln!("pulse: P at {} and {}, PB at {} and {}", probes[0].1.p, probes[1].1.p, probes[0].1.pb, probes[1].1.pb);
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("pulse.sp")
        .current_dir(dir)
        .output()
        .map_err(|e| Error(format!("ngspice can't be started for {}: {e}", deck_path.display())))?;
    let log = String::from_utf8_lossy(&output.stdout).into_owned();
    let _ = std::fs::write(dir.join("pulse.log"), &log);
    if !output.status.success() {
        fail!("ngspice failed on {} with {}", deck_path.display(), output.status);
    }
    let figures = figures(&log, &probes).map_err(|e| Error(format!("{}: {e}", dir.join("pulse.log").display())))?;
    for (name, value) in &figures {
        println!("{name} = {value:.3}");
    }
    Ok(figures)
}

#[cfg(test)]
mod tests {
    use super::*;

    const FLAT: &str = ".subckt aglet_sipo_pulsed CLK D Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS
X1 xbit0_x p__2 xbit0_dn VSS sg13_lv_nmos w=0.42u l=0.13u
X2 xbit0_dn pb__1 xbit0_x VDD sg13_lv_pmos w=0.74u l=0.13u
X3 xbit0_x pb__1 xbit0_kn VSS sg13_lv_nmos w=0.42u l=0.13u
X4 xbit7_dn p xbit7_x VSS sg13_lv_nmos w=0.42u l=0.13u
+ pre_layout=0
X5 xbit7_x pb xbit7_dn VDD sg13_lv_pmos w=0.74u l=0.13u
X6 xbit7_x p xbit7_kp VDD sg13_lv_pmos w=0.74u l=0.13u
R1 p p__2 12.5
.ends
";

    const PIECES: &str = ".subckt aglet_sipo_pulsed CLK D Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS
X42 xbit0_x__a_244_1716t1 p__label10xt2 xbit0_dn__a_142_1716t0 VSS__label13xt53 sg13_lv_nmos w=0.42u l=0.13u
X115 xbit0_x__a_244_1716t0 pb__label11xt3 xbit0_dn VDD__label12xt0 sg13_lv_pmos w=0.74u l=0.13u
X116 xbit0_xy pb__label11xt4 xbit0_dn VDD sg13_lv_pmos w=0.74u l=0.13u
Rw469 xbit0_x xbit0_x__a_244_1716n0 16.1521
.ends
";

    #[test]
    fn pieces_of_a_resistive_extraction_are_found_by_their_net() {
        assert_eq!(pins(PIECES, 0).unwrap(), Pins { p: "p__label10xt2".into(), pb: "pb__label11xt3".into() });
        assert!(pins(&PIECES.replace("X115", "*"), 0).is_err());
    }

    #[test]
    fn flat_netlist_gives_each_bits_own_pieces() {
        assert_eq!(pins(FLAT, 0).unwrap(), Pins { p: "p__2".into(), pb: "pb__1".into() });
        assert_eq!(pins(FLAT, 7).unwrap(), Pins { p: "p".into(), pb: "pb".into() });
    }

    #[test]
    fn hierarchical_netlist_gives_the_column_nets() {
        let text = ".subckt aglet_sipo_pulsed CLK D Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VSS\nXgen CLK P PB VDD VSS aglet_pulse_gen\nXbit7 Q6 P PB Q7 VDD VSS aglet_pulse_latch_1\n.ends\n";
        assert_eq!(pins(text, 7).unwrap(), Pins { p: "P".into(), pb: "PB".into() });
    }

    #[test]
    fn missing_bit_column_or_ends_fails() {
        assert!(pins(FLAT, 3).unwrap_err().to_string().contains("bit 3"));
        assert!(pins(".subckt nokit_column A\n.ends\n", 0).unwrap_err().to_string().contains("no subcircuit"));
        assert!(pins(".subckt aglet_sipo_pulsed A\nX1 a b c d sg13_lv_nmos\n", 0).unwrap_err().to_string().contains(".ends"));
    }

    fn edges(p_rise: f64, p_fall: f64, pb_fall: f64, pb_rise: f64) -> Edges {
        Edges { p_rise: p_rise * 1e-12, p_fall: p_fall * 1e-12, pb_fall: pb_fall * 1e-12, pb_rise: pb_rise * 1e-12, p_peak: 1.14, pb_dip: 0.06 }
    }

    #[test]
    fn skew_at_each_edge_in_percent_of_the_width() {
        let f = bit_figures(edges(100.0, 200.0, 110.0, 195.0), 1.2).unwrap();
        assert!((f.width_ps - 100.0).abs() < 1e-9);
        assert!((f.skew_open_pct - 10.0).abs() < 1e-9 && (f.skew_close_pct - 5.0).abs() < 1e-9);
        assert!((f.height_pct - 95.0).abs() < 1e-9 && (f.pb_height_pct - 95.0).abs() < 1e-9);
        let early = bit_figures(edges(100.0, 200.0, 90.0, 221.0), 1.2).unwrap();
        assert!((early.skew_open_pct - 10.0).abs() < 1e-9 && (early.skew_close_pct - 21.0).abs() < 1e-9);
    }

    #[test]
    fn worst_skew_is_the_larger_in_both_orders() {
        let a = bit_figures(edges(100.0, 200.0, 110.0, 200.0), 1.2).unwrap();
        let b = bit_figures(edges(100.0, 200.0, 100.0, 220.0), 1.2).unwrap();
        assert!((worst_skew(&[a, b]).unwrap() - 20.0).abs() < 1e-9);
        assert!((worst_skew(&[b, a]).unwrap() - 20.0).abs() < 1e-9);
        assert!(worst_skew(&[]).is_err());
    }

    #[test]
    fn pulse_that_never_forms_fails() {
        assert!(bit_figures(edges(200.0, 100.0, 110.0, 195.0), 1.2).is_err());
        assert!(bit_figures(edges(100.0, 200.0, 195.0, 110.0), 1.2).is_err());
    }

    fn probes() -> Vec<(usize, Pins)> {
        vec![(0, Pins { p: "p__2".into(), pb: "pb__1".into() }), (7, Pins { p: "p".into(), pb: "pb".into() })]
    }

    fn log(stop: f64) -> String {
        let mut text = format!("steps = 5000\ntran_end = {stop:e}\nsupply = 1.2\n");
        for (t, shift) in [("b0", 0.0), ("b7", 3.0)] {
            let s = |x: f64| (x + shift) * 1e-12;
            text += &format!("{t}_p_rise = {:e}\n{t}_p_fall = {:e}\n{t}_pb_fall = {:e}\n{t}_pb_rise = {:e}\n", s(4500.0), s(4620.0), s(4505.0), s(4630.0));
            text += &format!("{t}_p_peak = 1.19\n{t}_pb_dip = 0.02\n");
        }
        text
    }

    #[test]
    fn figures_of_a_run() {
        let figures = figures(&log(STOP), &probes()).unwrap();
        let get = |name: &str| figures.iter().find(|(n, _)| n == name).map(|(_, v)| *v).unwrap();
        assert!((get("width_first_ps") - 120.0).abs() < 1e-6);
        assert!((get("skew_pct") - 10.0 / 120.0 * 100.0).abs() < 1e-6);
        assert!((get("height_pct") - 1.19 / 1.2 * 100.0).abs() < 1e-6);
    }

    #[test]
    fn short_garbled_or_missing_log_fails() {
        assert!(figures(&log(STOP / 2.0), &probes()).unwrap_err().to_string().contains("stopped"));
        assert!(figures(&log(STOP).replace("b7_p_fall", "b7_p_fall_gone"), &probes()).unwrap_err().to_string().contains("b7_p_fall"));
        assert!(figures(&log(STOP).replace("supply = 1.2", "supply = failed"), &probes()).is_err());
        assert!(figures(&format!("{}b0_p_rise = 1e-9\n", log(STOP)), &probes()).unwrap_err().to_string().contains("twice"));
    }

    #[test]
    fn deck_has_one_thread_and_probes_both_bits() {
        let text = deck(Path::new("header.spice"), Path::new("cells.spice"), &[], 1.2, &probes());
        assert!(text.contains("set num_threads=1") && text.contains(&format!("stop after {STEP_LIMIT}")));
        assert!(text.contains("v(xdut.p__2)") && text.contains("v(xdut.pb)"));
        assert!(text.starts_with("* pulse"));
    }
}
