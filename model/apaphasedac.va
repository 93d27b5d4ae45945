// apaphasedac: behavioural model of the 8-bit current-steering DAC, built from its bit currents
`include "disciplines.vams"

module apaphasedac(VDD, VSS, VREF, IOUT, IOUTB, D7, D6, D5, D4, D3, D2, D1, D0, T4, T3, T2, T1, T0);
    inout VDD, VSS, VREF, IOUT, IOUTB;
    input D7, D6, D5, D4, D3, D2, D1, D0, T4, T3, T2, T1, T0;
    electrical VDD, VSS, VREF, IOUT, IOUTB, D7, D6, D5, D4, D3, D2, D1, D0, T4, T3, T2, T1, T0;

    // bit currents of a typical part at trim code tcal, VREF = vref_nom and IOUT = vout_nom
    // Defaults: the model bench's trimmed tt part with no mismatch (make records at fb2da83).
    parameter real ibit0 = 39.2551e-9 from (0:inf);
    parameter real ibit1 = 78.5105e-9 from (0:inf);
    parameter real ibit2 = 157.022e-9 from (0:inf);
    parameter real ibit3 = 314.043e-9 from (0:inf);
    parameter real ibit4 = 628.065e-9 from (0:inf);
    parameter real ibit5 = 1.25619e-6 from (0:inf);
    parameter real ibit6 = 2.51242e-6 from (0:inf);
    parameter real ibit7 = 5.02495e-6 from (0:inf);
    parameter real izero = 754.397e-12;
    // output conductance with every bit on; it scales with the share of full scale that is on
    parameter real gout = 5.96245e-9 from [0:inf);
    parameter real vout_nom = 1.0;
    parameter real vref_nom = 0.4 from (0:inf);
    parameter real tcal = 16 from [0:31];
    parameter real trim_ratio = 1.0125 from (1:inf);
    // width of the smooth logic threshold at VDD/2
    parameter real vsoft = 0.02 from (0:inf);

    real half, scale, ion, ifs, trim;

    analog function real high;
        input v, threshold, width;
        real v, threshold, width;
        high = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    analog begin
        half = 0.5 * V(VDD, VSS);

        // trim: a geometric tap ladder, trim_ratio a code
        trim = 16 * high(V(T4, VSS), half, vsoft) + 8 * high(V(T3, VSS), half, vsoft)
             + 4 * high(V(T2, VSS), half, vsoft) + 2 * high(V(T1, VSS), half, vsoft)
             + high(V(T0, VSS), half, vsoft);
        scale = exp((trim - tcal) * ln(trim_ratio)) * V(VREF, VSS) / vref_nom;

        // data
        ion = ibit7 * high(V(D7, VSS), half, vsoft) + ibit6 * high(V(D6, VSS), half, vsoft)
            + ibit5 * high(V(D5, VSS), half, vsoft) + ibit4 * high(V(D4, VSS), half, vsoft)
            + ibit3 * high(V(D3, VSS), half, vsoft) + ibit2 * high(V(D2, VSS), half, vsoft)
            + ibit1 * high(V(D1, VSS), half, vsoft) + ibit0 * high(V(D0, VSS), half, vsoft);
        ifs = ibit7 + ibit6 + ibit5 + ibit4 + ibit3 + ibit2 + ibit1 + ibit0;

        I(IOUT, VSS) <+ izero + scale * ion * (1 + gout / ifs * (V(IOUT, VSS) - vout_nom));
        I(IOUTB, VSS) <+ scale * (ifs - ion) * (1 + gout / ifs * (V(IOUTB, VSS) - vout_nom));
    end
endmodule
