// tia3 behavioural model, values fitted by veriloga/fit_tia3.py from build/extracted/tia3.spice at commit dac4cd5 (see tia3_fit.va)

`include "constants.vams"
`include "disciplines.vams"
`include "tia3_fit.va"

module tia3(in, out, vdd, vss);
    inout in, out, vdd, vss;
    electrical in, out, vdd, vss;
    electrical y, w;

    parameter real idc = 0 from [0:`TIA3_IDC_2];
    parameter real rin = 10 from (0:inf);
    parameter real rout = 10 from (0:inf);

    real fraction, z0, omega, q, current;

    analog begin
        // fitted values, interpolated at idc
        if (idc <= `TIA3_IDC_1) begin
            fraction = (idc - `TIA3_IDC_0) / (`TIA3_IDC_1 - `TIA3_IDC_0);
            z0 = `TIA3_Z0_0 + fraction * (`TIA3_Z0_1 - `TIA3_Z0_0);
            omega = `M_TWO_PI * (`TIA3_FN_0 + fraction * (`TIA3_FN_1 - `TIA3_FN_0));
            q = `TIA3_Q_0 + fraction * (`TIA3_Q_1 - `TIA3_Q_0);
        end else begin
            fraction = (idc - `TIA3_IDC_1) / (`TIA3_IDC_2 - `TIA3_IDC_1);
            z0 = `TIA3_Z0_1 + fraction * (`TIA3_Z0_2 - `TIA3_Z0_1);
            omega = `M_TWO_PI * (`TIA3_FN_1 + fraction * (`TIA3_FN_2 - `TIA3_FN_1));
            q = `TIA3_Q_1 + fraction * (`TIA3_Q_2 - `TIA3_Q_1);
        end

        // The photocurrent is sensed through a low rin to the input's dark level, so the
        // bench's csource draws almost nothing. Z(s) was fitted with csource and cload in
        // place and holds their effect, so the model is only valid at the spec's values.
        current = (V(in, vss) - `TIA3_VIN_DC) / rin;
        I(in, vss) <+ current;
        I(in, vss) <+ white_noise(`TIA3_NOISE * `TIA3_NOISE, "input");

        // y'' / omega^2 + y' / (q omega) + y = z0 current, with w = y' / omega
        I(w) <+ V(w) - ddt(V(y)) / omega;
        I(y) <+ V(y) + ddt(V(w)) / omega + V(w) / q - z0 * current;

        // output and supply
        I(out, vss) <+ (V(out, vss) - `TIA3_VOUT_DC - V(y)) / rout;
        I(vdd, vss) <+ `TIA3_IDD;
    end
endmodule
