//==============================================================================
// phasetia_ctrl.sv   amp_ok synchroniser and ready counter
//==============================================================================
`timescale 1ns/1ps

module phasetia_ctrl (
    input  logic clk,
    input  logic en_int,
    input  logic amp_ok,
    output logic ready
);

    logic       clear_n;
    logic [1:0] sync;
    logic [8:0] count;

    // clk stops with the oscillation, so every clear acts without it
    assign clear_n = en_int & amp_ok;

    // amp_ok synchroniser, released on the second clk edge
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};

    // ready is the carry of 256 counted cycles
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)                  count <= '0;
        else if (sync[1] && !count[8]) count <= count + 1'b1;

    // Gate the carry with the clear too, so that ready is low from power-up.
    // A clear that is low from time 0 has no edge, and simulation leaves the
    // flops unknown until clk runs.
    assign ready = count[8] & clear_n;

endmodule
