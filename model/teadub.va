// Teadub averaged model

`include "disciplines.vams"

module teadub(VIN, VHIGH, VSS);
    inout VIN, VHIGH, VSS;
    electrical VIN, VHIGH, VSS;

    // operating point the card was extracted at
    parameter real vin_ref = 0.30 from (0:inf);
    parameter real v_nl = 0.584 from (0:inf);
    parameter real r_out = 13.4e6 from (0:inf);
    parameter real i_q = 1.78e-9 from [0:inf);

    // ring_lo frequency on sc, on an even grid in VIN
    parameter real vin_first = 0.25;
    parameter real vin_step = 0.05 from (0:inf);
    parameter real f_ring1 = 3.5e3 from (0:inf);
    parameter real f_ring2 = 3.3e3 from (0:inf);
    parameter real f_ring3 = 3.0e3 from (0:inf);
    parameter real f_ring4 = 2.8e3 from (0:inf);

    real vin, f_ring, f_ref, v_open, r_ring, i_out, i_rest;

    // Interpolate log f between grid points and hold the end values outside
    // the grid, so that the ring never stops in the model.
    analog function real ring_frequency;
        input v, first, step, f1, f2, f3, f4;
        real v, first, step, f1, f2, f3, f4;
        real position;
        begin
            position = min(max((v - first) / step, 0.0), 3.0);
            if (position < 1.0)
                ring_frequency = exp(ln(f1) + position * (ln(f2) - ln(f1)));
            else if (position < 2.0)
                ring_frequency = exp(ln(f2) + (position - 1.0) * (ln(f3) - ln(f2)));
            else
                ring_frequency = exp(ln(f3) + (position - 2.0) * (ln(f4) - ln(f3)));
        end
    endfunction

    analog begin
        vin = V(VIN, VSS);
        f_ring = ring_frequency(vin, vin_first, vin_step, f_ring1, f_ring2, f_ring3, f_ring4);
        f_ref = ring_frequency(vin_ref, vin_first, vin_step, f_ring1, f_ring2, f_ring3, f_ring4);

        // open-circuit output in proportion to VIN
        v_open = v_nl * vin / vin_ref;

        // output resistance rises as the ring slows
        r_ring = r_out * f_ref / f_ring;
        i_out = (v_open - V(VHIGH, VSS)) / r_ring;

        // switching losses in proportion to f C V
        i_rest = i_q * (f_ring * vin) / (f_ref * vin_ref);

        // a doubler draws twice its output current
        I(VHIGH, VSS) <+ -i_out;
        I(VIN, VSS) <+ 2.0 * i_out + i_rest;
    end
endmodule
