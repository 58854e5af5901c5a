//! Clock and data energy by hand

use crate::error::Result;
use crate::fail;
use crate::netlist::{Subckt, Transistor};
use std::collections::{BTreeMap, BTreeSet};

const EPSILON_OXIDE: f64 = 3.9 * 8.854e-12;

/// Oxide thickness (m), bottom junction capacitance (F/m2) and edge junction capacitances (F/m) of the kit's lv PSP model cards at tt.
struct Device {
    oxide: f64,
    junction_bottom: f64,
    junction_sti: f64,
    junction_gate: f64,
}

const NMOS: Device = Device { oxide: 2.2404e-9, junction_bottom: 0.97636e-3, junction_sti: 2.5279e-11, junction_gate: 3e-11 };
const PMOS: Device = Device { oxide: 1.9704e-9, junction_bottom: 0.86306e-3, junction_sti: 3.1915e-11, junction_gate: 2.7474e-11 };

/// The kit's drain length for a schematic device without drawn areas.
const DRAIN_LENGTH: f64 = 0.34e-6;

#[derive(Debug, Clone, PartialEq)]
pub struct ClockNet {
    pub net: String,
    pub gates: f64,
    pub diffusion: f64,
    pub wiring: f64,
}

impl ClockNet {
    pub fn capacitance(&self) -> f64 {
        self.gates + self.diffusion + self.wiring
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct HandEnergy {
    pub nets: Vec<ClockNet>,
    /// Energy per clock cycle drawn from VDD, each net charged once.
    pub energy: f64,
}

/// The outputs of the static inverters that the clock input drives, and of the inverters that those drive.
pub fn clock_nets(cell: &Subckt, clock: &str, vdd: &str, vss: &str) -> Result<BTreeSet<String>> {
    let mut nets = BTreeSet::new();
    let mut inputs = vec![clock.to_string()];
    while let Some(input) = inputs.pop() {
        let pull_up = outputs(cell, &input, vdd, true);
        for output in outputs(cell, &input, vss, false) {
            if pull_up.contains(&output) && output != clock && output != vdd && output != vss && nets.insert(output.clone()) {
                inputs.push(output);
            }
        }
    }
    if nets.is_empty() {
        fail!("{}: the clock input {clock} drives no inverter", cell.name);
    }
    Ok(nets)
}

/// Nets that a gate pulls to a rail through one transistor of the given kind.
fn outputs(cell: &Subckt, gate: &str, rail: &str, pmos: bool) -> Vec<String> {
    cell.transistors
        .iter()
        .filter(|t| t.gate == gate && t.is_pmos() == pmos)
        .filter_map(|t| match (t.source == rail, t.drain == rail) {
            (true, false) => Some(t.drain.clone()),
            (false, true) => Some(t.source.clone()),
            _ => None,
        })
        .collect()
}

fn device(t: &Transistor) -> &'static Device {
    if t.is_pmos() {
        &PMOS
    } else {
        &NMOS
    }
}

fn gate_capacitance(t: &Transistor) -> f64 {
    let w = t.parameter("w").unwrap_or(0.0);
    let l = t.parameter("l").unwrap_or(0.0);
    EPSILON_OXIDE / device(t).oxide * w * l
}

/// Zero-bias junction capacitance of the drain or source on a net.
fn diffusion_capacitance(t: &Transistor, drain: bool) -> Result<f64> {
    let w = t.parameter("w").unwrap_or(0.0);
    let (area, perimeter) = if drain { ("ad", "pd") } else { ("as", "ps") };
    let (area, perimeter) = match (t.parameter(area).filter(|a| *a > 0.0), t.parameter(perimeter)) {
        (Some(area), Some(perimeter)) => (area, perimeter),
        (None, _) => {
            if t.parameter("ng").is_some_and(|ng| ng != 1.0) {
                fail!("{}: a schematic device with several fingers has no drawn diffusion", t.name);
            }
            (w * DRAIN_LENGTH, 2.0 * (w + DRAIN_LENGTH))
        }
        (Some(_), None) => fail!("{}: diffusion area without perimeter", t.name),
    };
    let d = device(t);
    Ok(area * d.junction_bottom + perimeter * d.junction_sti + w * d.junction_gate)
}

/// Every capacitance on one net: netlist capacitors that touch it, gate oxide of the gates on it and junctions of the diffusions on it.
pub fn net_capacitance(cell: &Subckt, net: &str) -> Result<ClockNet> {
    let gates = cell.transistors.iter().filter(|t| t.gate == net).map(gate_capacitance).sum();
    let mut diffusion = 0.0;
    for t in &cell.transistors {
        if t.drain == net {
            diffusion += diffusion_capacitance(t, true)?;
        }
        if t.source == net {
            diffusion += diffusion_capacitance(t, false)?;
        }
    }
    let wiring = cell.capacitors.iter().filter(|c| c.a == net || c.b == net).map(|c| c.value).sum();
    let found = ClockNet { net: net.to_string(), gates, diffusion, wiring };
    if found.capacitance() <= 0.0 {
        fail!("{}: nothing loads net {net}", cell.name);
    }
    Ok(found)
}

/// V^2 times the capacitance of every clock net that the cell drives itself. A capacitance counts once on every clock net that it touches.
pub fn clock_energy(cell: &Subckt, clock: &str, vdd: &str, vss: &str, supply: f64) -> Result<HandEnergy> {
    let mut nets = Vec::new();
    for net in clock_nets(cell, clock, vdd, vss)? {
        nets.push(net_capacitance(cell, &net)?);
    }
    let energy = supply * supply * nets.iter().map(ClockNet::capacitance).sum::<f64>();
    Ok(HandEnergy { nets, energy })
}

/// Nets that an always-on pass device (an NMOS with its gate on `vdd` or a PMOS with its gate on `vss`) joins to `net`,
/// directly or through others; the driver of `net` charges them too.
pub fn passed_nets(cell: &Subckt, net: &str, vdd: &str, vss: &str) -> BTreeSet<String> {
    let on = |t: &Transistor| if t.is_pmos() { t.gate == vss } else { t.gate == vdd };
    let mut found = BTreeSet::new();
    let mut reached = vec![net.to_string()];
    while let Some(from) = reached.pop() {
        for t in cell.transistors.iter().filter(|t| on(t)) {
            let other = if t.drain == from {
                &t.source
            } else if t.source == from {
                &t.drain
            } else {
                continue;
            };
            if other != net && other != vdd && other != vss && found.insert(other.clone()) {
                reached.push(other.clone());
            }
        }
    }
    found
}

/// V^2 times the capacitance of a clock pin, and of the nets that always-on pass devices join to it, the energy that a
/// driver spends on it each cycle.
pub fn pin_energy(cell: &Subckt, pin: &str, supply: f64) -> Result<(ClockNet, f64)> {
    if !cell.ports.iter().any(|port| port == pin) {
        fail!("{}: no pin {pin}", cell.name);
    }
    let mut net = net_capacitance(cell, pin)?;
    let rails = |name: &str| cell.ports.iter().find(|p| p.eq_ignore_ascii_case(name)).cloned();
    if let (Some(vdd), Some(vss)) = (rails("VDD"), rails("VSS")) {
        for passed in passed_nets(cell, pin, &vdd, &vss) {
            let extra = net_capacitance(cell, &passed)?;
            net.gates += extra.gates;
            net.diffusion += extra.diffusion;
            net.wiring += extra.wiring;
        }
    }
    let energy = supply * supply * net.capacitance();
    Ok((net, energy))
}

/// Nets that follow the clock alone: the outputs of static gates between the rails whose every gate input is the clock or such a net.
/// A gate is a group of transistors joined through their channels. Only a net that drives a gate or leaves the cell counts, so the inner node of a series stack, which swings only part of the way, does not.
pub fn clocked_nets(cell: &Subckt, clock: &str, vdd: &str, vss: &str) -> Result<BTreeSet<String>> {
    let rail = |net: &str| net == vdd || net == vss;

    // nets behind always-on pass devices from the clock are the clock source's load, not the supply's
    let passed = passed_nets(cell, clock, vdd, vss);
    let inputs: BTreeSet<String> = passed.iter().cloned().chain([clock.to_string()]).collect();

    // channel-connected groups, by union of drain and source
    let mut group: BTreeMap<String, usize> = BTreeMap::new();
    let mut parent: Vec<usize> = Vec::new();
    fn root(parent: &mut [usize], mut i: usize) -> usize {
        while parent[i] != i {
            parent[i] = parent[parent[i]];
            i = parent[i];
        }
        i
    }
    for t in &cell.transistors {
        let mut ends = Vec::new();
        for net in [&t.drain, &t.source] {
            if rail(net) || inputs.contains(net) {
                continue;
            }
            let next = parent.len();
            let index = *group.entry(net.clone()).or_insert(next);
            if index == next {
                parent.push(next);
            }
            ends.push(index);
        }
        if let [a, b] = ends[..] {
            let (a, b) = (root(&mut parent, a), root(&mut parent, b));
            parent[a] = b;
        }
    }
    let mut members: BTreeMap<usize, Vec<String>> = BTreeMap::new();
    for (net, index) in &group {
        let r = root(&mut parent, *index);
        members.entry(r).or_default().push(net.clone());
    }

    // grow the set of clocked nets to a fixed point
    let gates: BTreeSet<&str> = cell.transistors.iter().map(|t| t.gate.as_str()).collect();
    let mut clocked: BTreeSet<String> = inputs.iter().cloned().chain([vdd.to_string(), vss.to_string()]).collect();
    loop {
        let mut grown = false;
        for nets in members.values() {
            if nets.iter().all(|n| clocked.contains(n)) {
                continue;
            }
            let devices: Vec<&Transistor> = cell.transistors.iter().filter(|t| nets.contains(&t.drain) || nets.contains(&t.source)).collect();
            let reaches = |r: &str| devices.iter().any(|t| t.drain == r || t.source == r);
            if reaches(vdd) && reaches(vss) && devices.iter().all(|t| clocked.contains(&t.gate)) {
                for net in nets {
                    if gates.contains(net.as_str()) || cell.ports.contains(net) {
                        grown |= clocked.insert(net.clone());
                    }
                }
            }
        }
        if !grown {
            break;
        }
    }
    clocked.retain(|net| !inputs.contains(net) && !rail(net));
    if clocked.is_empty() {
        fail!("{}: the clock input {clock} drives no gate", cell.name);
    }
    Ok(clocked)
}

/// V^2 times the capacitance of every net that follows the clock alone, the energy from the supply per cycle with data held.
pub fn clocked_energy(cell: &Subckt, clock: &str, vdd: &str, vss: &str, supply: f64) -> Result<HandEnergy> {
    let mut nets = Vec::new();
    for net in clocked_nets(cell, clock, vdd, vss)? {
        nets.push(net_capacitance(cell, &net)?);
    }
    let energy = supply * supply * nets.iter().map(ClockNet::capacitance).sum::<f64>();
    Ok(HandEnergy { nets, energy })
}

/// Nets that follow the data input: the outputs of static inverters whose input is the data input or such a net, and the
/// far side of every transmission gate (an NMOS and a PMOS joining the same two nets) on such a net. A keeper's series
/// stack joins its inner nodes to the storage node through one device each, so they do not count.
pub fn data_nets(cell: &Subckt, data: &str, vdd: &str, vss: &str) -> Result<BTreeSet<String>> {
    if !cell.ports.iter().any(|port| port == data) {
        fail!("{}: no data input {data}", cell.name);
    }
    let rail = |net: &str| net == vdd || net == vss;
    let mut nets = BTreeSet::new();
    let mut inputs = vec![data.to_string()];
    while let Some(input) = inputs.pop() {
        let pull_up = outputs(cell, &input, vdd, true);
        let mut followers: Vec<String> = outputs(cell, &input, vss, false).into_iter().filter(|output| pull_up.contains(output)).collect();
        followers.extend(passed_by_gates(cell, &input));
        for net in followers {
            if net != data && !rail(&net) && nets.insert(net.clone()) {
                inputs.push(net);
            }
        }
    }
    if nets.is_empty() {
        fail!("{}: the data input {data} drives no inverter", cell.name);
    }
    Ok(nets)
}

/// Nets that a transmission gate joins to `net`.
fn passed_by_gates(cell: &Subckt, net: &str) -> Vec<String> {
    let far = |t: &Transistor| match (t.drain == net, t.source == net) {
        (true, false) => Some(t.source.clone()),
        (false, true) => Some(t.drain.clone()),
        _ => None,
    };
    let mut found = Vec::new();
    for nmos in cell.transistors.iter().filter(|t| !t.is_pmos()) {
        let Some(other) = far(nmos) else {
            continue;
        };
        if cell.transistors.iter().any(|t| t.is_pmos() && far(t).as_ref() == Some(&other)) && !found.contains(&other) {
            found.push(other);
        }
    }
    found
}

#[derive(Debug, Clone, PartialEq)]
pub struct DataEnergy {
    pub nets: Vec<ClockNet>,
    /// The bench's load on the output.
    pub load: f64,
    /// Energy from VDD per change of the data, half of V^2 times the switched capacitance.
    pub per_change: f64,
}

impl DataEnergy {
    pub fn capacitance(&self) -> f64 {
        self.nets.iter().map(ClockNet::capacitance).sum::<f64>() + self.load
    }

    /// Energy from VDD per cycle at an activity, the share of cycles in which the data change.
    pub fn at(&self, activity: f64) -> f64 {
        activity * self.per_change
    }
}

/// The energy from VDD that data changes draw: every net that follows the data moves once per change, and half of the
/// moves rise and draw C V^2 each. A capacitance between two such nets counts on both. The data input's own capacitance is
/// its source's load and is left out.
pub fn data_energy(cell: &Subckt, data: &str, output: &str, vdd: &str, vss: &str, load: f64, supply: f64) -> Result<DataEnergy> {
    if !cell.ports.iter().any(|port| port == output) {
        fail!("{}: no output {output}", cell.name);
    }
    let followers = data_nets(cell, data, vdd, vss)?;
    if !followers.contains(output) {
        fail!("{}: the output {output} does not follow the data input {data} through inverters and transmission gates", cell.name);
    }
    let mut nets = Vec::new();
    for net in &followers {
        nets.push(net_capacitance(cell, net)?);
    }
    let mut found = DataEnergy { nets, load, per_change: 0.0 };
    found.per_change = 0.5 * found.capacitance() * supply * supply;
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::parse_subckt;

    // CLK through an always-on transmission gate to clk_t, which drives an inverter; CLK also drives an inverter of its own
    const PASSED: &str = ".subckt gate CLK Y Z VDD VSS
XN1 CLK VDD clk_t VSS sg13_lv_nmos w=0.5u l=0.13u
XP1 CLK VSS clk_t VDD sg13_lv_pmos w=0.5u l=0.13u
XN2 Y clk_t VSS VSS sg13_lv_nmos w=1u l=0.13u
XP2 Y clk_t VDD VDD sg13_lv_pmos w=1u l=0.13u
XN3 Z CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
XP3 Z CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
C1 clk_t VSS 2f
C2 Y VSS 1f
C3 Z VSS 1f
.ends
";

    #[test]
    fn always_on_pass_devices_join_their_far_net_to_the_pin() {
        let cell = parse_subckt(PASSED, "gate").unwrap();
        assert_eq!(passed_nets(&cell, "CLK", "VDD", "VSS"), BTreeSet::from(["clk_t".to_string()]));
        let (alone, _) =
            pin_energy(&parse_subckt(&PASSED.replace("VDD clk_t VSS", "Y clk_t VSS").replace("VSS clk_t VDD", "Y clk_t VDD"), "gate").unwrap(), "CLK", 1.2)
                .unwrap();
        let (joined, _) = pin_energy(&cell, "CLK", 1.2).unwrap();
        assert!((joined.wiring - 2e-15).abs() < 1e-21 && alone.wiring == 0.0, "{joined:?} {alone:?}");
        assert!(joined.gates > alone.gates);
    }

    #[test]
    fn nets_behind_a_pass_gate_follow_the_clock_but_belong_to_its_source() {
        let cell = parse_subckt(PASSED, "gate").unwrap();
        let nets = clocked_nets(&cell, "CLK", "VDD", "VSS").unwrap();
        assert_eq!(nets, BTreeSet::from(["Y".to_string(), "Z".to_string()]));
    }
}
