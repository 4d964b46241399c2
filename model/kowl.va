// Behavioural model of the KOWL 6-bit M-2M current DAC.
`include "constants.vams"
`include "disciplines.vams"

module kowl_model(d0, d1, d2, d3, d4, d5, en, iref, iout, vdd, vss);
    inout d0, d1, d2, d3, d4, d5, en, iref, iout, vdd, vss;
    electrical d0, d1, d2, d3, d4, d5, en, iref, iout, vdd, vss;
    electrical settled;

    // FITTED AT EACH CORNER
    parameter real w0 = 1.0 / 64 from [0:1];      // share of the ladder current that bit k steers to IOUT
    parameter real w1 = 2.0 / 64 from [0:1];
    parameter real w2 = 4.0 / 64 from [0:1];
    parameter real w3 = 8.0 / 64 from [0:1];
    parameter real w4 = 16.0 / 64 from [0:1];
    parameter real w5 = 32.0 / 64 from [0:1];
    parameter real gain = 1.0 from (0:inf);       // G, ladder current over IREF times the mirror's gain
    parameter real ileak = 0.0;                   // IOUT at code 0
    parameter real tau = 200e-9 from (0:inf);     // output pole
    parameter real rpin = 62e3 from (0:inf);      // IREF pin voltage over its current

    // FIXED
    parameter real ioff = 0.0;                    // IOUT with EN low
    parameter real vsoft = 0.02 from (0:inf);     // width of the logic decision

    real half, b0, b1, b2, b3, b4, b5, enable, iin, target;

    analog begin
        // Smooth decisions against VDD/2: cross and transition give wrong results in OpenVAF.
        half = V(vdd, vss) / 2;
        b0 = 0.5 * (1 + tanh((V(d0, vss) - half) / vsoft));
        b1 = 0.5 * (1 + tanh((V(d1, vss) - half) / vsoft));
        b2 = 0.5 * (1 + tanh((V(d2, vss) - half) / vsoft));
        b3 = 0.5 * (1 + tanh((V(d3, vss) - half) / vsoft));
        b4 = 0.5 * (1 + tanh((V(d4, vss) - half) / vsoft));
        b5 = 0.5 * (1 + tanh((V(d5, vss) - half) / vsoft));
        enable = 0.5 * (1 + tanh((V(en, vss) - half) / vsoft));

        // REFERENCE PIN
        I(iref, vss) <+ V(iref, vss) / rpin;
        iin = V(iref, vss) / rpin;

        // CODE TO CURRENT
        target = enable * (gain * iin * (b0 * w0 + b1 * w1 + b2 * w2 + b3 * w3 + b4 * w4 + b5 * w5) + ileak)
                 + (1 - enable) * ioff;

        // ONE POLE
        // The settled node holds the output in uA, so its voltage stays near one volt.
        I(settled) <+ V(settled) - 1e6 * target;
        I(settled) <+ ddt(tau * V(settled));
        I(vdd, iout) <+ 1e-6 * V(settled);
    end
endmodule
