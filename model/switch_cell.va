// RF switch of the trombone cell: a channel between p and n, junctions from each to the body
`include "disciplines.vams"

module switch_cell(p, n, g, b);
    inout p, n, b;
    input g;
    electrical p, n, g, b;

    parameter real ron = 4.0 from (0:inf);        // on resistance, ohm
    parameter real coff = 80e-15 from [0:inf);    // off capacitance p to n, F
    parameter real cj = 10e-15 from [0:inf);      // junction capacitance of each terminal, F
    parameter real vdd = 1.8 from (0:inf);        // gate drive rail, V
    parameter real vblend = 0.02 from (0:inf);    // width of the on-off blend round vdd/2, V

    real on;

    analog begin
        // The gate draws no current: the same decoder and drivers set the state
        on = 0.5 * (1 + tanh((V(g, b) - vdd / 2) / vblend));

        I(p, n) <+ on * V(p, n) / ron + ddt((1 - on) * coff * V(p, n));
        I(p, b) <+ ddt(cj * V(p, b));
        I(n, b) <+ ddt(cj * V(n, b));
    end
endmodule
