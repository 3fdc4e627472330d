// Behavioural lpf_ota

`include "constants.vams"
`include "disciplines.vams"

module lpf_ota_va(inp, inn, outp, outn, vcm, ibias, cmo, cmi, vdd, vss);
    inout inp, inn, outp, outn, vcm, ibias, cmo, cmi, vdd, vss;
    electrical inp, inn, outp, outn, vcm, ibias, cmo, cmi, vdd, vss;
    electrical drive, loop;

    // transconductance, per wire current over differential input voltage
    parameter real gm = 200e-6 from (0:inf);
    // odd compression: i = gm (v - c3 v^3 - c5 v^5), in 1/V^2 and 1/V^4
    parameter real c3 = 0 from [0:inf);
    parameter real c5 = 0;
    // differential input beyond which the current is held flat, V
    parameter real vmax = 1 from (0:inf);
    // relative change of Gm per volt of input common mode, 1/V
    parameter real kc = 0;
    // even-order current drawn from each output per square volt of differential input, A/V^2
    parameter real k2 = 0;
    // output conductance of each wire, S
    parameter real go = 0 from [0:inf);
    // output capacitance of each wire, differential and common-mode, F
    parameter real co = 0 from [0:inf);
    parameter real ccm = 0 from [0:inf);
    // input capacitance of each wire, and the capacitance from each input to its own output, F
    parameter real ci = 0 from [0:inf);
    parameter real cf = 0 from [0:inf);
    // excess phase as a pole, and a lead as a zero, s
    parameter real tp = 0 from [0:inf);
    parameter real tz = 0 from [0:inf);
    // output noise current: white with factor nf, flicker as its density at 1 Hz in A^2/Hz
    parameter real nf = 1 from [0:inf);
    parameter real kf = 0 from [0:inf);
    // common-mode loop: correction per wire at DC (S), error amplifier pole and lead (s)
    parameter real gcm = 1e-3 from (0:inf);
    parameter real tcm = 0 from [0:inf);
    parameter real tlead = 0 from [0:inf);
    // the load on ibias, the cmo output
    parameter real rb = 10e3 from (0:inf);
    parameter real rcmo = 10e3 from (0:inf);

    real vid, vin, vic, shaped, gain;

    analog begin
        // input held flat beyond vmax so that large blockers stay bounded
        vid = V(inp, inn);
        vin = min(max(vid, -vmax), vmax);
        shaped = vin - c3 * pow(vin, 3) - c5 * pow(vin, 5);

        // Gm against input common mode, limited to half and twice its value
        vic = (V(inp, vss) + V(inn, vss)) / 2 - V(vcm, vss);
        gain = gm * min(max(1 + kc * vic, 0.5), 2.0);

        // excess phase on an internal node of unit conductance
        I(drive) <+ V(drive) - shaped - tz * ddt(shaped) + tp * ddt(V(drive));

        // differential output current, sourced into outp
        I(outp, vss) <+ -gain * V(drive);
        I(outn, vss) <+ gain * V(drive);

        // even-order current, common to both outputs
        I(outp, vss) <+ k2 * vin * vin;
        I(outn, vss) <+ k2 * vin * vin;

        // output conductance about vcm
        I(outp, vcm) <+ go * V(outp, vcm);
        I(outn, vcm) <+ go * V(outn, vcm);

        // common-mode loop: error through the amplifier's pole, correction with its lead
        I(loop) <+ V(loop) - ((V(outp, vss) + V(outn, vss)) / 2 - V(vcm, vss)) + tcm * ddt(V(loop));
        I(outp, vss) <+ gcm * (V(loop) + tlead * ddt(V(loop)));
        I(outn, vss) <+ gcm * (V(loop) + tlead * ddt(V(loop)));

        // capacitances, the differential part of the output's between the wires
        I(inp, vss) <+ ci * ddt(V(inp, vss));
        I(inn, vss) <+ ci * ddt(V(inn, vss));
        I(outp, vss) <+ ccm * ddt(V(outp, vss));
        I(outn, vss) <+ ccm * ddt(V(outn, vss));
        I(outp, outn) <+ (co - ccm) / 2 * ddt(V(outp, outn));
        I(inp, outp) <+ cf * ddt(V(inp, outp));
        I(inn, outn) <+ cf * ddt(V(inn, outn));

        // output noise current, one source across the outputs
        I(outp, outn) <+ white_noise(4 * `P_K * $temperature * nf * gm, "thermal");
        I(outp, outn) <+ flicker_noise(kf, 1, "flicker");

        // loads on the bias and common-mode pins
        I(ibias, vss) <+ V(ibias, vss) / rb;
        I(cmo, vcm) <+ V(cmo, vcm) / rcmo;
    end
endmodule
