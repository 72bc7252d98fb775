`timescale 1ns / 1ps

module wakeup_counter (
    input  logic clk_ref,
    input  logic pd,
    output logic clk_ok
);

    // the synchroniser takes the first two edges, so clk_ok is loaded on the
    // 14th enabled edge, while count still holds 13
    localparam int EDGES = 16;
    localparam logic [3:0] LAST = 4'(EDGES - 3);

    logic [1:0] sync;
    logic [3:0] count;

    // clock gate
    // The clock is parked high in power-down, so a release can only bring a
    // falling edge, and the first rising edge after it is one of clk_ref. pd
    // enters the gate without a latch, because a latch clocked by clk_ref would
    // keep switching in power-down. A release just ahead of a rising edge gives
    // a short low pulse, which only the first synchroniser stage can feel, as
    // its reset is removed in the same window. keep holds the gate as one cell.
    (* keep *) logic clk_gated;
    assign clk_gated = clk_ref | pd;

    // release synchroniser
    always_ff @(posedge clk_gated or posedge pd) begin
        if (pd)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    // count to clk_ok
    always_ff @(posedge clk_gated or posedge pd) begin
        if (pd) begin
            count  <= '0;
            clk_ok <= 1'b0;
        end else if (sync[1] && !clk_ok) begin
            count  <= count + 4'd1;
            clk_ok <= (count == LAST);
        end
    end

endmodule
