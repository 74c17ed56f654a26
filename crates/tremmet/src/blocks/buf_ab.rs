//! Class-AB unity-gain buffer

use crate::circuit::Subckt;
use crate::prim::matched::DUMMY;
use crate::sizing::{Kind, Sizing};
use crate::tech;

pub const PORTS: &[&str] = &["INP", "INM", "OUT", "VDD", "VDDR", "VSS"];

/// Drain, gate, source and body of every transistor, by the size file's names.
pub const NETS: &[(&str, [&str; 4])] = &[
    // tail, boost and its limit
    ("MTP", ["cp", "pref", "VDD", "VDD"]),
    ("MLIM", ["lim", "pref", "VDD", "VDD"]),
    ("MBST1", ["cp", "ry", "lim", "VDD"]),
    ("MBST2", ["cp", "rz", "lim", "VDD"]),
    // P pair and the switch on the pair's own well
    ("M1P", ["dnat", "INP", "cp", "cp"]),
    ("M2P", ["dnbt", "INM", "cp", "cp"]),
    ("MSW", ["sw", "vref", "cp", "cp"]),
    ("MSWD", ["sw", "sw", "VSS", "VSS"]),
    ("MTN", ["cn", "sw", "VSS", "VSS"]),
    // N pair
    ("M1N", ["dpa", "INP", "cn", "VSS"]),
    ("M2N", ["dpb", "INM", "cn", "VSS"]),
    // up diode and PMOS cross mirror
    ("DPA", ["dpa", "dpa", "VDD", "VDD"]),
    ("DPB", ["dpb", "dpb", "VDD", "VDD"]),
    ("MPBC", ["dnat", "dpb", "VDD", "VDD"]),
    // down diode and NMOS cross mirror with wide-swing cascodes
    ("DNAC", ["dnat", "vcn", "dnab", "VSS"]),
    ("DNA", ["dnab", "dnat", "VSS", "VSS"]),
    ("DNBC", ["dnbt", "vcn", "dnbb", "VSS"]),
    ("DNB", ["dnbb", "dnbt", "VSS", "VSS"]),
    ("MNBCC", ["dpa", "vcn", "nbc", "VSS"]),
    ("MNBC", ["nbc", "dnbt", "VSS", "VSS"]),
    // output stage
    ("MUP", ["OUT", "dpa", "VDD", "VDD"]),
    // two cascodes on the NMOS side; the upper one, gated at vref, keeps the drain field of
    // each below 2 V at the top of the range, where impact ionisation set the output conductance
    ("MDNC2", ["OUT", "vref", "dc2", "VSS"]),
    ("MDNC", ["dc2", "vcn", "dc", "VSS"]),
    ("MDN", ["dc", "dnat", "VSS", "VSS"]),
    // rectifier on copies of the output devices
    ("MRX1", ["rx", "dpa", "VDD", "VDD"]),
    ("MRX2C", ["rx", "vcn", "rx2", "VSS"]),
    ("MRX2", ["rx2", "dnat", "VSS", "VSS"]),
    ("DRX", ["rx", "rx", "VSS", "VSS"]),
    ("MRY1C", ["ry", "vcn", "ry1", "VSS"]),
    ("MRY1", ["ry1", "dnat", "VSS", "VSS"]),
    ("MRY2", ["ry", "dpa", "VDD", "VDD"]),
    ("MRXY", ["rz", "rx", "VSS", "VSS"]),
    ("DRY", ["ry", "ry", "VDD", "VDD"]),
    ("DRZ", ["rz", "rz", "VDD", "VDD"]),
    // beta-multiplier reference on VDDR
    ("MR3", ["pref", "pref", "VDDR", "VDDR"]),
    ("MR4", ["nref", "pref", "VDDR", "VDDR"]),
    ("MR1", ["nref", "nref", "VSS", "VSS"]),
    ("MR2", ["pref", "nref", "rs", "VSS"]),
    // start-up, pulled up by the leakage of MS1 only while the reference is off
    ("MS1", ["s1", "VDDR", "VDDR", "VDDR"]),
    ("MS3", ["s1", "nref", "VSS", "VSS"]),
    ("MS2", ["pref", "s1", "VSS", "VSS"]),
    // cascode gate
    ("MC1", ["vcn", "pref", "VDDR", "VDDR"]),
    ("MC2", ["vcn", "vcn", "VSS", "VSS"]),
    // gate of the switch, two PMOS diodes below VDDR
    ("MV1", ["vr1", "vr1", "VDDR", "VDDR"]),
    ("MV2", ["vref", "vref", "vr1", "VDDR"]),
    ("MV3", ["vref", "vn3", "VSS", "VSS"]),
    ("MV4", ["vn3", "vn3", "VSS", "VSS"]),
    ("MV5", ["vn3", "pref", "VDDR", "VDDR"]),
];

/// Drain, gate, source and body of a transistor of the size file.
pub fn nets_of(name: &str) -> Result<[&'static str; 4], String> {
    NETS.iter()
        .find(|(n, _)| *n == name)
        .map(|(_, nets)| *nets)
        .ok_or(format!("buf_ab has no device {name}"))
}

/// Pairs that share one row with a dummy finger at each end when they can, the input
/// device next to the N pair.
pub const PAIRS: &[[&str; 2]] = &[["M2P", "M1P"]];

/// Two devices can share a row: one size, an even count of fingers and one source.
pub fn shares_row(sizing: &Sizing, names: [&str; 2]) -> bool {
    let [a, b] = names.map(|n| sizing.get(n));
    let sources = names.map(|n| nets_of(n).map(|nets| nets[2]).ok());
    a.kind == b.kind && a.w == b.w && a.l == b.l && a.n == b.n && a.n % 2 == 0 && sources[0].is_some() && sources[0] == sources[1]
}

/// The reference resistor runs from `rs` to VSS in this many segments.
pub const RESISTOR: (&str, &str) = ("rs", "VSS");

pub fn circuit(sizing: &Sizing) -> Subckt {
    let mut s = Subckt::new("buf_ab", PORTS);
    let metres = |um: f64| um * 1e-6;

    // transistors, each as its count of equal fingers
    for (name, nodes) in NETS {
        let device = sizing.get(name);
        let model = match device.kind {
            Kind::Nmos => tech::HV_NMOS,
            Kind::Pmos => tech::HV_PMOS,
            Kind::Rppd => unreachable!("{name} is a transistor"),
        };
        s.add(
            name,
            model,
            nodes,
            &[("w", metres(device.w)), ("l", metres(device.l)), ("ng", 1.0), ("m", device.n as f64)],
        );
    }

    // end dummies of each shared row, every terminal on the pair's source
    for (i, names) in PAIRS.iter().filter(|p| shares_row(sizing, **p)).enumerate() {
        let device = sizing.get(names[0]);
        let nets = nets_of(names[0]).expect("a pair has nets");
        let model = if device.kind == Kind::Nmos { tech::HV_NMOS } else { tech::HV_PMOS };
        let name = if i == 0 { DUMMY.to_string() } else { format!("{DUMMY}{i}") };
        s.add(
            &name,
            model,
            &[nets[2], nets[2], nets[2], nets[3]],
            &[("w", metres(device.w)), ("l", metres(device.l)), ("ng", 1.0), ("m", 2.0)],
        );
    }

    // reference resistor in series segments
    let resistor = sizing.get("RREF");
    let count = resistor.n as usize;
    for i in 0..count {
        let a = if i == 0 { RESISTOR.0.to_string() } else { format!("rs{i}") };
        let b = if i + 1 == count { RESISTOR.1.to_string() } else { format!("rs{}", i + 1) };
        s.add(
            &format!("RREF{i}"),
            tech::RPPD,
            &[&a, &b, "VSS"],
            &[("w", metres(resistor.w)), ("l", metres(resistor.l))],
        );
    }
    s
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sizing::{self, DEVICES};

    #[test]
    fn every_transistor_of_the_size_file_has_nets() {
        for (name, kind) in DEVICES {
            let known = NETS.iter().any(|(n, _)| n == name);
            assert_eq!(known, *kind != Kind::Rppd, "{name}");
        }
    }

    #[test]
    fn shared_row_lists_its_two_dummies() {
        let path = concat!(env!("CARGO_MANIFEST_DIR"), "/../../specs/buf_ab.sizing");
        let sizing = sizing::read(std::path::Path::new(path)).unwrap();
        let s = circuit(&sizing);
        let dummies: Vec<_> = s.elements.iter().filter(|e| e.name.starts_with(DUMMY)).collect();
        assert_eq!(dummies.len(), 1);
        assert_eq!(dummies[0].nodes, ["cp", "cp", "cp", "cp"]);
        assert!(dummies[0].params.iter().any(|(k, v)| k == "m" && *v == 2.0), "{:?}", dummies[0].params);

        // a pair that cannot share a row has no dummies
        let mut apart = sizing.clone();
        apart.devices.get_mut("M1P").unwrap().w += 1.0;
        assert!(!circuit(&apart).elements.iter().any(|e| e.name.starts_with(DUMMY)));
    }

    #[test]
    fn resistor_runs_in_series_segments() {
        let path = concat!(env!("CARGO_MANIFEST_DIR"), "/../../specs/buf_ab.sizing");
        let sizing = sizing::read(std::path::Path::new(path)).unwrap();
        let s = circuit(&sizing);
        let segments: Vec<_> = s.elements.iter().filter(|e| e.model == tech::RPPD).collect();
        assert_eq!(segments.len(), sizing.get("RREF").n as usize);
        assert_eq!(segments[0].nodes[0], "rs");
        assert_eq!(segments.last().unwrap().nodes[1], "VSS");
    }
}
