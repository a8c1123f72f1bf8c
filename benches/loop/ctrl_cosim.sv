`timescale 1ns/1ps

// Register master around bowra_ctrl for the transistor loop. After reset release it forces the band
// and code that the model's calibration chose, sets out_en_on_lock, and then keeps reading STATUS so
// that lock_lost shows on a pin. One input and one output vector, because vlnggen reorders ports.
// The writes wait four cycles, because the controller synchronises its reset release.
module ctrl_cosim #(
    parameter int unsigned BAND = 0,
    parameter int unsigned CODE = 0
) (
    input  logic [3:0]  pins,
    output logic [19:0] drive
);

    localparam logic [2:0] CTRL = 3'd0, BAND_REG = 3'd2, CODE_REG = 3'd3, STATUS = 3'd4;
    // enable, force_band, force_code, out_en_on_lock
    localparam logic [7:0] CTRL_FORCED = 8'b0001_1101;

    logic ref_clk, rst_n, fb, pwin;
    assign {ref_clk, rst_n, fb, pwin} = pins;

    logic [2:0] step;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata, reg_rdata;
    logic       reg_we;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            step <= 3'd0;
        else if (step != 3'd7)
            step <= step + 3'd1;

    always_comb begin
        reg_we = 1'b1;
        case (step)
            3'd4: begin reg_addr = BAND_REG; reg_wdata = 8'(BAND); end
            3'd5: begin reg_addr = CODE_REG; reg_wdata = 8'(CODE); end
            3'd6: begin reg_addr = CTRL;     reg_wdata = CTRL_FORCED;  end
            default: begin reg_addr = STATUS; reg_wdata = 8'd0; reg_we = 1'b0; end
        endcase
    end

    logic [3:0] band, n;
    logic [2:0] code;
    logic [1:0] sel;
    logic bypass, pfd_en, pump_en, div_rst, out_en, lock;

    bowra_ctrl controller (
        .ref_clk, .rst_n, .fb, .pwin,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .band, .code, .n, .sel, .bypass, .pfd_en, .pump_en, .div_rst, .out_en, .lock
    );

    // STATUS bit 1 is lock_lost, read once the writes are done
    logic lock_lost;
    assign lock_lost = (step == 3'd7) & reg_rdata[1];

    assign drive = {band, code, n, sel, bypass, pfd_en, pump_en, div_rst, out_en, lock, lock_lost};

endmodule
