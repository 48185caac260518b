// ==============================================================================
// poise.va
// Behavioural model of the POISE scan macro
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module poise(VDD, VSS, VREF, REFLINE, PIX, ITRIM, SEL, TRIM, VOUT);

    inout VDD, VSS, VREF, REFLINE, ITRIM, VOUT;
    inout [15:0] PIX;
    inout [16:0] SEL;
    inout [4:0]  TRIM;
    electrical VDD, VSS, VREF, REFLINE, ITRIM, VOUT;
    electrical [15:0] PIX;
    electrical [16:0] SEL;
    electrical [4:0]  TRIM;

    // VLOG referred to VOUT at code 16, and the fall of SCAN below VREF
    electrical vlog, drop;

    // --------------------------------------------------------------------------
    // Parameters
    // --------------------------------------------------------------------------

    // static transfer
    (* units = "V", desc = "VOUT at 100 nA and code 16" *)
    parameter real v0        = 0.9      from [0.0:1.8];
    (* units = "V", desc = "fall of VOUT per decade of current" *)
    parameter real slope     = 0.085    from [0.02:0.2];
    (* units = "A", desc = "specific current of the moderate-inversion bend" *)
    parameter real ispec     = 30e-6    from [1e-9:1.0];
    (* units = "V", desc = "VOUT step per trim code" *)
    parameter real trim_step = 9.3e-3   from [-0.05:0.05];

    // currents
    (* units = "A", desc = "keep-alive of the bias block into position 16" *)
    parameter real keepalive = 1.5e-9   from [0.0:50e-9];
    (* units = "A", desc = "width of the smooth floor on the selected current" *)
    parameter real ifloor    = 0.5e-9   from (0.0:1e-6];

    // sense loop
    (* units = "F", desc = "capacitance of SCAN to ground, selected pixel included" *)
    parameter real cscan     = 0.35e-12 from (0.0:100e-12];
    (* units = "F", desc = "capacitance from VLOG to SCAN" *)
    parameter real cfeedback = 0.3e-12  from (0.0:100e-12];
    (* units = "F", desc = "capacitance of VLOG to ground" *)
    parameter real clog      = 0.2e-12  from (0.0:100e-12];
    (* units = "A", desc = "largest current of the sense amplifier into VLOG" *)
    parameter real itail     = 0.45e-6  from (0.0:1e-3];
    (* units = "V", desc = "itail over the sense amplifier's quiescent transconductance" *)
    parameter real vota      = 0.1      from (0.0:20.0];
    (* units = "V", desc = "scale of the sense amplifier's expansive growth" *)
    parameter real vexpand   = 0.1      from (0.0:100.0];

    // pins
    (* units = "S", desc = "conductance that holds a pixel pin on its wire" *)
    parameter real gswitch   = 1e-3     from (0.0:1.0];
    (* units = "V", desc = "width of a select or trim threshold" *)
    parameter real vedge     = 0.02     from (0.0:0.5];

    real threshold, weight, selected, ieff, nut, reference, inversion, rise, bend, vstatic;
    real argument, softplus, ifeedback, ratio, code;
    genvar k;

    // --------------------------------------------------------------------------
    // Behaviour
    // --------------------------------------------------------------------------

    analog begin
        threshold = V(VDD, VSS) / 2;

        // pixel pins held on SCAN or on REFLINE; the scanned current leaves through VSS
        selected = 0;
        for (k = 0; k < 16; k = k + 1) begin
            weight = 1 / (1 + exp(-(V(SEL[k], VSS) - threshold) / vedge));
            I(PIX[k], REFLINE) <+ (1 - weight) * gswitch * V(PIX[k], REFLINE);
            I(PIX[k], VSS)     <+ weight * gswitch * V(PIX[k], VREF);
            selected = selected + weight * gswitch * V(PIX[k], VREF);
        end

        // position 16 and the keep-alive
        weight = 1 / (1 + exp(-(V(SEL[16], VSS) - threshold) / vedge));
        I(ITRIM, REFLINE) <+ (1 - weight) * gswitch * V(ITRIM, REFLINE);
        I(ITRIM, VSS)     <+ weight * gswitch * V(ITRIM, VREF);
        selected = selected + weight * gswitch * V(ITRIM, VREF);
        I(VDD, ITRIM) <+ keepalive;

        // smooth positive floor
        ieff = (selected + sqrt(selected * selected + ifloor * ifloor)) / 2;

        // static transfer, V0 - S log10(I / 100 nA) + B(I)
        nut       = slope / ln(10);
        reference = sqrt(100e-9 / ispec);
        inversion = sqrt(ieff / ispec);
        rise      = (inversion > 1e-4) ? exp(inversion) - 1 : inversion * (1 + inversion / 2);
        bend      = -2 * nut * (ln(rise / inversion) - ln((exp(reference) - 1) / reference));
        vstatic   = v0 - slope * log(ieff / 100e-9) + bend;

        // The feedback device follows the EKV law that inverts the static
        // transfer, so it carries exactly ieff with VLOG at vstatic and SCAN at
        // VREF. Its small-signal conductance is ieff / nut, which sets the lag.
        argument = ln(rise) + (vstatic - V(vlog, VSS) - V(drop, VSS)) / (2 * nut);
        if (argument > 30)
            softplus = argument;
        else if (argument < -30)
            softplus = exp(argument);
        else
            softplus = ln(1 + exp(argument));
        ifeedback = ispec * softplus * softplus;

        // The amplifier is a limited sinh. Its small-signal transconductance is
        // itail / vota, it grows with a scale of vexpand as a class-AB output
        // does, and it stops at itail.
        ratio = V(drop, VSS) / vexpand;
        if (ratio > 40)
            ratio = 40;
        else if (ratio < -40)
            ratio = -40;

        // SCAN and VLOG on fixed capacitances, the amplifier driving VLOG
        I(drop, VSS) <+ (cscan + cfeedback) * ddt(V(drop, VSS)) + cfeedback * ddt(V(vlog, VSS))
                        + ieff - ifeedback;
        I(vlog, VSS) <+ (clog + cfeedback) * ddt(V(vlog, VSS)) + cfeedback * ddt(V(drop, VSS))
                        - itail * tanh(vexpand / vota * sinh(ratio));

        // trim code and level shift
        code = 0;
        for (k = 0; k < 5; k = k + 1)
            code = code + pow(2, k) / (1 + exp(-(V(TRIM[k], VSS) - threshold) / vedge));
        V(VOUT, VSS) <+ V(vlog, VSS) + trim_step * (code - 16);
    end

endmodule
