//! Verilog-A model of the interleaved DAC

use crate::tiler::Counts;

/// Ideal weights of one capacitor half in LSB: the bits, the offset group and the parasitic.
///
/// The parasitic holds every unit on the top plate that is neither a bit nor the offset group,
/// and the top plate's own parasitic, so that the full code sits at (2^bits − 1 + offset) / total.
pub fn ideal_weights(bits: u32) -> (Vec<f64>, f64, f64) {
    let counts = Counts::for_bits(bits);
    let on_top: u32 = counts.groups().iter().map(|g| counts.of(*g)).sum();
    let levels = (1u32 << bits) - 1;
    let weights = (0..bits).map(|k| f64::from(1u32 << k)).collect();
    let offset = f64::from(counts.offset);
    let parasitic = f64::from(on_top - levels - counts.offset + counts.free);
    (weights, offset, parasitic)
}

fn real(value: f64) -> String {
    format!("{value:?}")
}

/// One half's level and top plate, as Verilog-A statements.
fn half(label: char, bits: u32) -> String {
    let lower = label.to_ascii_lowercase();
    let weights: Vec<String> = (0..bits).map(|k| format!("w{lower}{k}")).collect();
    let mut out = format!("        // sum the code of half {label}\n");
    out += &format!("        level_{lower} = off{lower};\n");
    for (k, weight) in weights.iter().enumerate() {
        out += &format!("        if (V(D{label}[{k}]) > mid) level_{lower} = level_{lower} + {weight};\n");
    }
    out += &format!(
        "        total_{lower} = {} + off{lower} + par{lower};\n",
        weights.join(" + ")
    );
    out += &format!("        top_{lower} = V(VSS);\n");
    out += &format!(
        "        if (V(RST{label}) <= mid) top_{lower} = V(VSS) + span * level_{lower} / total_{lower};\n"
    );
    out
}

/// The model text for `bits` bits, module `name`, with `header` as its first line.
pub fn model(name: &str, bits: u32, header: &str) -> String {
    let (weights, offset, parasitic) = ideal_weights(bits);
    let msb = bits - 1;
    let mut out = header.to_string();

    // write the ports
    out += "`include \"disciplines.vams\"\n\n";
    out += "// OpenVAF numbers the nodes of DA and DB from bit 0 upwards, whatever the range's\n";
    out += &format!(
        "// direction, so an instance lists VDD VSS DA[0] .. DA[{msb}] DB[0] .. DB[{msb}] RSTA RSTB\n"
    );
    out += "// SELA SELB OUT.\n";
    out += &format!("module {name}(VDD, VSS, DA, DB, RSTA, RSTB, SELA, SELB, OUT);\n");
    out += "    inout VDD, VSS, RSTA, RSTB, SELA, SELB, OUT;\n";
    out += &format!("    inout [{msb}:0] DA, DB;\n");
    out += "    electrical VDD, VSS, RSTA, RSTB, SELA, SELB, OUT;\n";
    out += &format!("    electrical [{msb}:0] DA, DB;\n");
    out += "    electrical hold;\n\n";

    // declare the weights of each half as instance parameters
    for label in ['a', 'b'] {
        out += &format!("    // weights of half {} in LSB\n", label.to_ascii_uppercase());
        for (k, w) in weights.iter().enumerate() {
            out += &format!("    (* type=\"instance\" *) parameter real w{label}{k} = {};\n", real(*w));
        }
        out += &format!("    (* type=\"instance\" *) parameter real off{label} = {};\n", real(offset));
        out += &format!("    (* type=\"instance\" *) parameter real par{label} = {};\n\n", real(parasitic));
    }

    // declare the hold
    out += "    // OpenVAF keeps no variable from one time point to the next and runs the body of\n";
    out += "    // @(cross) at every evaluation, so OUT holds its value on a capacitor instead.\n";
    out += "    // It tracks the selected top plate with a 1 ns time constant and droops by\n";
    out += "    // about 1e-8 of its value in 10 us when neither half is selected.\n";
    out += "    localparam real g_on = 1.0;\n";
    out += "    localparam real g_off = 1e-12;\n";
    out += "    localparam real c_hold = 1e-9;\n\n";
    out += "    real mid, span, level_a, level_b, total_a, total_b, top_a, top_b, g_a, g_b;\n\n";
    out += "    analog begin\n";
    out += "        // take logic high above mid-supply\n";
    out += "        mid = (V(VDD) + V(VSS)) / 2;\n";
    out += "        span = V(VDD, VSS);\n\n";
    for label in ['A', 'B'] {
        out += &half(label, bits);
        out += "\n";
    }
    out += "        // track the selected half, hold otherwise\n";
    out += "        g_a = 0;\n";
    out += "        g_b = 0;\n";
    out += "        if (V(SELA) > mid) g_a = g_on;\n";
    out += "        if (V(SELB) > mid) g_b = g_on;\n";
    out += "        I(hold, VSS) <+ g_a * (V(hold) - top_a) + g_b * (V(hold) - top_b) + g_off * V(hold, VSS);\n";
    out += "        I(hold, VSS) <+ ddt(c_hold * V(hold, VSS));\n\n";
    out += "        // drive OUT through the unity buffer\n";
    out += "        V(OUT, VSS) <+ V(hold, VSS);\n";
    out += "    end\n";
    out += "endmodule\n";
    out
}

#[cfg(test)]
mod tests {
    use super::ideal_weights;

    #[test]
    fn eight_bit_weights_match_the_counts() {
        let (weights, offset, parasitic) = ideal_weights(8);
        assert_eq!(weights.len(), 8);
        assert_eq!(weights[7], 128.0);
        let counts = crate::tiler::Counts::for_bits(8);
        assert_eq!(offset, f64::from(counts.offset));
        let total: f64 = weights.iter().sum::<f64>() + offset + parasitic;
        let expected = counts.active();
        assert_eq!(total, f64::from(expected));
    }
}
