// Behavioural lpf_ota

`include "constants.vams"
`include "disciplines.vams"

module lpf_ota_va(inp, inn, outp, outn, vcm, ibias, cmo, cmi, vdd, vss);
    inout inp, inn, outp, outn, vcm, ibias, cmo, cmi, vdd, vss;
    electrical inp, inn, outp, outn, vcm, ibias, cmo, cmi, vdd, vss;
    electrical drive, loop, lag, shift;

    // transconductance, per wire current over differential input voltage
    parameter real gm = 200e-6 from (0:inf);
    // odd compression: i = gm (v - c3 v^3 - c5 v^5), in 1/V^2 and 1/V^4
    parameter real c3 = 0;
    parameter real c5 = 0;
    // differential input beyond which the current is held flat, V
    parameter real vmax = 1 from (0:inf);
    // relative change of Gm per volt of input common mode (1/V), through a lead and a lag (s)
    parameter real kc = 0;
    parameter real tkz = 0 from [0:inf);
    parameter real tkp = 0 from [0:inf);
    // even-order current drawn from each output per square volt of differential input, A/V^2
    parameter real k2 = 0;
    // output conductance of each wire, S
    parameter real go = 0 from [0:inf);
    // output capacitance of each wire, differential and common-mode, F
    parameter real co = 0 from [0:inf);
    parameter real ccm = 0 from [0:inf);
    // input capacitance of each wire, differential and common-mode, and the capacitance from
    // each input to its own output, F
    parameter real ci = 0 from [0:inf);
    parameter real cicm = 0 from [0:inf);
    parameter real cf = 0 from [0:inf);
    // excess phase as a pole, and a lead as a zero, s
    parameter real tp = 0 from [0:inf);
    parameter real tz = 0 from [0:inf);
    // output noise current: white with factor nf, flicker as its density at 1 Hz in A^2/Hz
    parameter real nf = 1 from [0:inf);
    parameter real kf = 0 from [0:inf);
    // common-mode loop: correction per wire at DC (S), error amplifier pole, lead and
    // excess lag as a second pole (s)
    parameter real gcm = 1e-3 from (0:inf);
    parameter real tcm = 0 from [0:inf);
    parameter real tlead = 0 from [0:inf);
    parameter real tlag = 0 from [0:inf);
    // common-mode current sourced into each output per volt of input common mode, S and F
    parameter real gcc = 0;
    parameter real ccc = 0;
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
        I(shift) <+ V(shift) - vic - tkz * ddt(vic) + tkp * ddt(V(shift));
        gain = gm * min(max(1 + kc * V(shift), 0.5), 2.0);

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

        // common-mode loop: error through the amplifier's pole and lag, correction with its lead
        I(loop) <+ V(loop) - ((V(outp, vss) + V(outn, vss)) / 2 - V(vcm, vss)) + tcm * ddt(V(loop));
        I(lag) <+ V(lag) - V(loop) + tlag * ddt(V(lag));
        I(outp, vss) <+ gcm * (V(lag) + tlead * ddt(V(lag)));
        I(outn, vss) <+ gcm * (V(lag) + tlead * ddt(V(lag)));

        // input common mode through to the outputs
        I(outp, vss) <+ -gcc * vic - ccc * ddt(vic);
        I(outn, vss) <+ -gcc * vic - ccc * ddt(vic);

        // capacitances, the differential part of the output's between the wires
        I(inp, vss) <+ cicm * ddt(V(inp, vss));
        I(inn, vss) <+ cicm * ddt(V(inn, vss));
        I(inp, inn) <+ (ci - cicm) / 2 * ddt(V(inp, inn));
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
