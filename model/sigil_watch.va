`include "disciplines.vams"
`include "constants.vams"

module sigil_watch(pin, freq, outp, outn, vss);
    inout pin, freq, outp, outn, vss;
    electrical pin, freq, outp, outn, vss;
    electrical envelope;

    // pin carries the available power in dBm and freq the carrier in GHz, both as voltages to vss

    // input network, junction amplitude over the source's open-circuit amplitude
    parameter real source_r = 50 from (0:inf);
    parameter real center_ghz = 77 from (0:inf);
    parameter real network_db = 0;
    parameter real network_slope_db = 0;
    parameter real network_curve_db = 0;

    // rectifier, V0 = level_n VT ln I0(vj / (drive_n VT))
    parameter real level_n = 1 from (0:inf);
    parameter real drive_n = 1 from (0:inf);

    // gain stage
    parameter real gain = 1;
    parameter real offset = 0;
    parameter real common = 0.6;
    parameter real lag = 20e-9 from (0:inf);

    real detuning, network, watts, junction, thermal, rectified, target;

    // ln I0(x), Abramowitz and Stegun 9.8.1 and 9.8.2
    analog function real log_i0;
        input x;
        real x, t;
        begin
            if (x < 3.75) begin
                t = (x / 3.75) * (x / 3.75);
                log_i0 = ln(1 + t*(3.5156229 + t*(3.0899424 + t*(1.2067492
                         + t*(0.2659732 + t*(0.0360768 + t*0.0045813))))));
            end else begin
                t = 3.75 / x;
                log_i0 = x - 0.5*ln(x) + ln(0.39894228 + t*(0.01328592 + t*(0.00225319
                         + t*(-0.00157565 + t*(0.00916281 + t*(-0.02057706
                         + t*(0.02635537 + t*(-0.01647633 + t*0.00392377))))))));
            end
        end
    endfunction

    analog begin
        detuning = V(freq, vss) - center_ghz;
        network = pow(10, (network_db + detuning*(network_slope_db + detuning*network_curve_db)) / 20);
        watts = 1e-3 * pow(10, V(pin, vss) / 10);
        junction = network * sqrt(8 * source_r * watts);

        thermal = `P_K * $temperature / `P_Q;
        rectified = level_n * thermal * log_i0(junction / (drive_n * thermal));
        target = offset + gain * rectified;

        // first-order envelope lag
        I(envelope) <+ V(envelope) - target;
        I(envelope) <+ ddt(lag * V(envelope));

        V(outp, vss) <+ common + V(envelope)/2;
        V(outn, vss) <+ common - V(envelope)/2;
    end
endmodule
