`timescale 1ns/1ps

// Behavioural stand-in for fbdiv's counter and rst synchroniser in the settling run. It counts ring
// edges after div_rst falls and raises count for the two edges that launch each fb pulse, so the
// transistor retiming flip-flop behind it puts the first fb edge N ring cycles after the release and
// every later one N cycles apart, as fbdiv does. rstc copies the synchroniser: set at once by rst,
// cleared on the second ring edge after the release. window lets the ring clock through to the
// transistor clock path only for the edges around each fb pulse and the release.
module counter (
    input  logic [5:0] pins,
    output logic [2:0] drive
);

    logic clk, rst;
    logic [3:0] n;
    assign {clk, rst, n} = pins;

    logic [3:0] position;
    logic launched, count;
    logic [1:0] release_pipe;

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            position <= 4'd0;
            launched <= 1'b0;
            release_pipe <= 2'b00;
        end else begin
            position <= (position == n) ? 4'd1 : position + 4'd1;
            if (position + 4'd1 == n) launched <= 1'b1;
            release_pipe <= {release_pipe[0], 1'b1};
        end

    // count changes half a ring cycle away from the edges that sample it
    logic [3:0] upcoming;
    assign upcoming = (position == n) ? 4'd1 : position + 4'd1;

    always_ff @(negedge clk or posedge rst)
        if (rst)
            count <= 1'b0;
        else
            count <= (upcoming == n) || (upcoming == 4'd1 && launched);

    // clock window, from the rising edge before count rises to the one where fb falls
    // It changes on the falling edge, so the gated clock never carries a short pulse.
    logic window;

    always_ff @(negedge clk or posedge rst)
        if (rst)
            window <= 1'b0;
        else
            window <= upcoming + 4'd1 == n || upcoming == n || upcoming == 4'd1 || upcoming == 4'd2
                      || release_pipe != 2'b11;

    assign drive = {count, ~release_pipe[1], window};

endmodule
