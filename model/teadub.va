// Teadub averaged model

`include "disciplines.vams"

module teadub(VIN, VHIGH, VSS);
    inout VIN, VHIGH, VSS;
    electrical VIN, VHIGH, VSS;

    // full-speed output at the card's operating point
    parameter real vin_ref = 0.30 from (0:inf);
    parameter real v_nl = 0.584 from (0:inf);
    parameter real r_out = 14.5e6 from (0:inf);

    // light-load mode and the draw of the IP itself
    parameter real k = 1.87 from (0:inf);
    parameter real i_int = 0.35e-9 from [0:inf);
    parameter real i_0 = 0.46e-9 from [0:inf);
    parameter real beta = 0.38e-12 from [0:inf);

    // ring_lo at full speed, on an even grid in VIN
    parameter real vin_first = 0.25;
    parameter real vin_step = 0.05 from (0:inf);
    parameter real f_ring1 = 3.5e3 from (0:inf);
    parameter real f_ring2 = 3.3e3 from (0:inf);
    parameter real f_ring3 = 3.0e3 from (0:inf);
    parameter real f_ring4 = 2.8e3 from (0:inf);

    // While the mode holds VHIGH at k VIN, the output sits behind 1 kOhm rather
    // than an ideal source, so that a voltage source on VHIGH leaves the matrix regular.
    localparam real r_held = 1.0e3;

    real vin, vhigh, f_max, f_ref, rho, v_open, headroom, i_full, i_held, i_out, f;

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
        vhigh = V(VHIGH, VSS);
        f_max = ring_frequency(vin, vin_first, vin_step, f_ring1, f_ring2, f_ring3, f_ring4);
        f_ref = ring_frequency(vin_ref, vin_first, vin_step, f_ring1, f_ring2, f_ring3, f_ring4);

        // full-speed line, V_nl in proportion to VIN behind R_out = rho / f_max
        rho = r_out * f_ref;
        v_open = v_nl * vin / vin_ref;
        i_full = (v_open - vhigh) * f_max / rho;

        // The mode is off unless k is under the full-speed ratio v_nl / vin_ref
        // by more than a part in 10^4. A card from a run that never regulated
        // sets k to that ratio, and the rounding of its printed values must not
        // leave a regulated window a few picoamperes wide with the ring stopped.
        headroom = v_open - k * vin;
        if (k < (1.0 - 1.0e-4) * v_nl / vin_ref && vin > 0.0) begin
            // VHIGH = min(V_nl - I R_out, k VIN), a plain min on the output currents
            i_held = (k * vin - vhigh) / r_held;
            i_out = min(i_full, i_held);

            // ring slowed until V_nl - (I + I_int) rho / f = k VIN
            f = min(f_max, max(i_out + i_int, 0.0) * rho / headroom);
        end else begin
            i_out = i_full;
            f = f_max;
        end

        // twice the output current, and the IP's own draw at the ring's speed
        I(VHIGH, VSS) <+ -i_out;
        I(VIN, VSS) <+ 2.0 * i_out + (i_0 + beta * f) * vin / vin_ref;
    end
endmodule
