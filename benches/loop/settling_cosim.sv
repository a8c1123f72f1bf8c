`timescale 1ns/1ps

// The controller with its register master and the behavioural fbdiv counter in one Verilated model.
// Two vlnggen libraries in one ngspice run share their class names, and the second one crashed it.
module settling_cosim #(
    parameter int unsigned BAND = 0,
    parameter int unsigned CODE = 0
) (
    input  logic [9:0]  pins,
    output logic [22:0] drive
);

    logic [19:0] controls;
    logic [2:0] divider;

    ctrl_cosim #(.BAND(BAND), .CODE(CODE)) controller (.pins(pins[9:6]), .drive(controls));
    counter divider_counter (.pins(pins[5:0]), .drive(divider));

    assign drive = {controls, divider};

endmodule
