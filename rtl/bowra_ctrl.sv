`timescale 1ns/1ps

// BOWRA controller. After reset it holds vctrl at the mid tap, searches the ring bands MSB first by counting
// fb against the reference, then counts at the two trim taps and picks the pump code from the count
// difference. It closes the loop, declares lock from pwin and fb window counts, and restarts the sequence
// on a DIV write or, with auto_recal, on loss of lock.
module bowra_ctrl #(
  parameter int FILTER_R_OHM = 8620,
  parameter int BANDWIDTH_HZ = 4240000,
  parameter int REF_HZ = 100000000
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       pwin,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [3:0] band,
  output logic [2:0] code,
  output logic [3:0] n,
  output logic [1:0] sel,
  output logic       bypass,
  output logic       pfd_en,
  output logic       pump_en,
  output logic       div_rst,
  output logic       out_en,
  output logic       lock
);

  // registers
  localparam logic [2:0] ADDR_CTRL = 3'd0;
  localparam logic [2:0] ADDR_DIV = 3'd1;
  localparam logic [2:0] ADDR_BAND = 3'd2;
  localparam logic [2:0] ADDR_CODE = 3'd3;
  localparam logic [2:0] ADDR_STATUS = 3'd4;
  localparam logic [2:0] ADDR_GAIN = 3'd5;

  // states, as read in STATUS
  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] START = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] TRIM = 3'd3;
  localparam logic [2:0] RETURN = 3'd4;
  localparam logic [2:0] ACQUIRE = 3'd5;
  localparam logic [2:0] LOCKED = 3'd6;
  localparam logic [2:0] FAIL = 3'd7;

  // preset taps
  localparam logic [1:0] TAP_OFF = 2'd0;
  localparam logic [1:0] TAP_MID = 2'd1;
  localparam logic [1:0] TAP_LOW = 2'd2;
  localparam logic [1:0] TAP_HIGH = 2'd3;

  // sequence timing in reference cycles
  localparam int START_WAIT = 20;
  localparam int SEARCH_WAIT = 3;
  localparam int SEARCH_WINDOW = 32;
  localparam int TRIM_WAIT = 6;
  localparam int TRIM_WINDOW = 64;
  localparam int RETURN_WAIT = 8;
  localparam int STOP_WAIT = 3;
  localparam int LOCK_WINDOW = 32;
  localparam int PWIN_RUN = 32;
  localparam int PWIN_MISSES = 4;

  // cal_fail limits on the trim counts extrapolated to the ends of W, times 7
  // The taps sit at 0.40 and 0.75 V and W ends at 0.35 and 0.80 V, so each end lies one seventh of the
  // tap span beyond its tap. One count of grace each way stays inside the pump window.
  localparam int TARGET_LOW_X7 = 7 * (TRIM_WINDOW + 1);
  localparam int TARGET_HIGH_X7 = 7 * (TRIM_WINDOW - 1);

  // code table
  // The window ends on a falling-edge sample, so a trim window is 64.5 reference cycles long and the count
  // difference grows by the same share. code > c when the wanted pump current lies above the geometric
  // middle of ladder levels c and c + 1, which happens while the difference is at most threshold(c).
  localparam real TRIM_SPAN_V = 0.35;
  localparam real TRIM_SPAN_CYCLES = 64.5;
  localparam real LADDER_BASE_A = 16.0e-6;
  localparam real LADDER_STEP = 1.17;

  function automatic int threshold(input int level);
    real product;
    product = 2.0 * 3.14159265358979 * BANDWIDTH_HZ * TRIM_SPAN_CYCLES * TRIM_SPAN_V
              / (real'(REF_HZ) * real'(FILTER_R_OHM));
    return $rtoi(product / (LADDER_BASE_A * (LADDER_STEP ** (real'(level) + 0.5))));
  endfunction

  localparam int THRESHOLD_LOW_SAT = threshold(-1);
  localparam int THRESHOLD_0 = threshold(0);
  localparam int THRESHOLD_1 = threshold(1);
  localparam int THRESHOLD_2 = threshold(2);
  localparam int THRESHOLD_3 = threshold(3);
  localparam int THRESHOLD_4 = threshold(4);
  localparam int THRESHOLD_5 = threshold(5);
  localparam int THRESHOLD_6 = threshold(6);
  localparam int THRESHOLD_HIGH_SAT = threshold(7);

  // reset release
  // The sequencer leaves reset two cycles after rst_n rises, so its first steps never meet a release edge.
  // The register block takes rst_n directly and accepts a write from the first edge on. Its flip-flops
  // change only on a write, so a release close to a clock edge cannot upset them.
  logic [1:0] reset_pipe;
  logic reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // fb edge counter
  // This is the only logic clocked by fb. The Gray copy changes one bit an edge, so a sample taken
  // while fb runs free of ref_clk is off by at most one count. The counter is cleared with fbdiv, which
  // holds fb low until well after div_rst falls, and div_rst is high from reset on. A clear from rst_n
  // alone would leave the counter unknown in a simulation where rst_n starts low and fb never moves.
  logic [7:0] fb_binary;
  logic [7:0] fb_gray;
  logic [7:0] fb_next;

  assign fb_next = fb_binary + 8'd1;

  always_ff @(posedge fb or posedge div_rst)
    if (div_rst) begin
      fb_binary <= '0;
      fb_gray <= '0;
    end else begin
      fb_binary <= fb_next;
      fb_gray <= fb_next ^ (fb_next >> 1);
    end

  // synchroniser
  // The first stage samples on the falling edge of ref_clk, which in lock lies half a period away from
  // every fb and pwin edge. The Gray sample is decoded in the half period before the second stage.
  logic [7:0] gray_sample;
  logic [7:0] fb_count;
  logic pwin_sample;
  logic pwin_sync;

  function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
    for (int i = 0; i < 8; i++) gray_to_binary[i] = ^(gray >> i);
  endfunction

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_sample <= '0;
      pwin_sample <= 1'b0;
    end else begin
      gray_sample <= fb_gray;
      pwin_sample <= pwin;
    end

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      fb_count <= '0;
      pwin_sync <= 1'b0;
    end else begin
      fb_count <= gray_to_binary(gray_sample);
      pwin_sync <= pwin_sample;
    end

  // register block state
  logic ctrl_enable;
  logic ctrl_auto_recal;
  logic ctrl_force_band;
  logic ctrl_force_code;
  logic ctrl_out_en_on_lock;
  logic bad_address;
  logic [3:0] n_shadow;
  logic [3:0] band_forced;
  logic [2:0] code_forced;
  logic lock_lost;
  logic cal_fail;
  logic trim_sat;
  logic bad_n;
  logic [7:0] gain;

  // sequencer state
  logic [2:0] state;
  logic [6:0] cycle;
  logic counting;
  logic stopping;
  logic [1:0] bit_index;
  logic trim_high;
  logic [7:0] count_start;
  logic [7:0] count_low;
  logic [7:0] count_high;
  logic [4:0] window_cycle;
  logic window_ok;
  logic [5:0] pwin_run;
  logic [2:0] pwin_misses;

  // bus decode
  logic write_div;
  logic div_valid;
  logic restart;

  assign write_div = reg_we && reg_addr == ADDR_DIV;
  assign div_valid = reg_wdata >= 8'd6 && reg_wdata <= 8'd10;
  assign restart = write_div && div_valid;

  always_comb
    case (reg_addr)
      ADDR_CTRL: reg_rdata = {bad_address, 2'b00, ctrl_out_en_on_lock, ctrl_force_code, ctrl_force_band,
                              ctrl_auto_recal, ctrl_enable};
      ADDR_DIV: reg_rdata = {4'd0, n_shadow};
      ADDR_BAND: reg_rdata = {4'd0, band};
      ADDR_CODE: reg_rdata = {5'd0, code};
      ADDR_STATUS: reg_rdata = {state, bad_n, trim_sat, cal_fail, lock_lost, lock};
      ADDR_GAIN: reg_rdata = gain;
      default: reg_rdata = 8'd0;
    endcase

  // window counts
  logic [7:0] window_count;
  logic window_in_range;
  logic search_keep;

  assign window_count = fb_count - count_start;
  assign window_in_range = window_count >= 8'(LOCK_WINDOW - 1) && window_count <= 8'(LOCK_WINDOW + 1);
  assign search_keep = window_count >= 8'(SEARCH_WINDOW);

  // trim result
  logic signed [9:0] difference;
  logic signed [13:0] low_end_x7;
  logic signed [13:0] high_end_x7;
  logic trim_fail;
  logic [2:0] trim_code;
  logic trim_saturated;

  assign difference = $signed({2'b00, count_high}) - $signed({2'b00, count_low});
  assign low_end_x7 = 14'sd7 * $signed({6'd0, count_low}) - 14'(difference);
  assign high_end_x7 = 14'sd7 * $signed({6'd0, count_high}) + 14'(difference);
  assign trim_fail = difference < 10'sd1 || low_end_x7 > 14'(TARGET_LOW_X7) || high_end_x7 < 14'(TARGET_HIGH_X7);
  assign gain = difference < 0 ? 8'd0 : difference > 255 ? 8'd255 : difference[7:0];

  always_comb begin
    trim_code = 3'd0;
    if (difference <= 10'(THRESHOLD_0)) trim_code = 3'd1;
    if (difference <= 10'(THRESHOLD_1)) trim_code = 3'd2;
    if (difference <= 10'(THRESHOLD_2)) trim_code = 3'd3;
    if (difference <= 10'(THRESHOLD_3)) trim_code = 3'd4;
    if (difference <= 10'(THRESHOLD_4)) trim_code = 3'd5;
    if (difference <= 10'(THRESHOLD_5)) trim_code = 3'd6;
    if (difference <= 10'(THRESHOLD_6)) trim_code = 3'd7;
    trim_saturated = difference > 10'(THRESHOLD_LOW_SAT) || difference <= 10'(THRESHOLD_HIGH_SAT);
  end

  // sequencer
  logic [2:0] state_next;
  logic [6:0] cycle_next;
  logic counting_next;
  logic stopping_next;
  logic trim_high_next;
  logic window_end;
  logic loss;
  logic search_done;
  logic trim_done;

  assign window_end = window_cycle == 5'(LOCK_WINDOW - 1);
  assign loss = state == LOCKED && ((window_end && !window_in_range) || pwin_misses == 3'(PWIN_MISSES));
  assign search_done = state == SEARCH && counting && cycle == 7'(SEARCH_WINDOW + 1);
  assign trim_done = state == TRIM && counting && cycle == 7'(TRIM_WINDOW + 1);

  always_comb begin
    state_next = state;
    cycle_next = cycle + 7'd1;
    counting_next = counting;
    stopping_next = stopping;
    trim_high_next = trim_high;

    case (state)
      IDLE: begin
        state_next = START;
        cycle_next = '0;
      end

      START:
        if (stopping) begin
          if (cycle == 7'(STOP_WAIT - 1)) begin
            stopping_next = 1'b0;
            cycle_next = '0;
          end
        end else if (cycle == 7'(START_WAIT - 1)) begin
          cycle_next = '0;
          counting_next = 1'b0;
          trim_high_next = 1'b0;
          if (!ctrl_force_band) state_next = SEARCH;
          else if (!ctrl_force_code) state_next = TRIM;
          else state_next = RETURN;
        end

      SEARCH:
        if (!counting) begin
          if (cycle == 7'(SEARCH_WAIT - 1)) begin
            counting_next = 1'b1;
            cycle_next = '0;
          end
        end else if (search_done) begin
          counting_next = 1'b0;
          cycle_next = '0;
          if (bit_index == 2'd0) state_next = ctrl_force_code ? RETURN : TRIM;
        end

      TRIM:
        if (!counting) begin
          if (cycle == 7'(TRIM_WAIT - 1)) begin
            counting_next = 1'b1;
            cycle_next = '0;
          end
        end else if (trim_done) begin
          counting_next = 1'b0;
          cycle_next = '0;
          trim_high_next = 1'b1;
          if (trim_high) state_next = RETURN;
        end

      RETURN:
        if (cycle == 7'(RETURN_WAIT - 1)) begin
          state_next = cal_fail ? FAIL : ACQUIRE;
          cycle_next = '0;
        end

      ACQUIRE:
        if (pwin_run == 6'(PWIN_RUN) && window_ok) state_next = LOCKED;

      LOCKED:
        if (loss) begin
          state_next = ACQUIRE;
          if (ctrl_auto_recal) begin
            state_next = START;
            stopping_next = 1'b1;
            cycle_next = '0;
          end
        end

      default: ;
    endcase

    // Leaving a closed loop first clears out_en and keeps the loop running for a few cycles, so outdiv
    // loads its enable at an fb terminal count before fbdiv and outdiv are held in reset.
    if (restart || (!ctrl_enable && (state == ACQUIRE || state == LOCKED))) begin
      state_next = START;
      cycle_next = '0;
      stopping_next = stopping || state == ACQUIRE || state == LOCKED;
    end else if (!ctrl_enable && !(stopping && cycle != 7'(STOP_WAIT - 1))) begin
      state_next = IDLE;
      cycle_next = '0;
      stopping_next = 1'b0;
    end
  end

  // outputs by state
  logic [1:0] sel_next;
  logic bypass_next;
  logic closed_next;
  logic div_rst_next;

  always_comb begin
    sel_next = TAP_OFF;
    bypass_next = 1'b0;
    closed_next = 1'b0;
    div_rst_next = 1'b1;

    case (state_next)
      START:
        if (stopping_next) begin
          closed_next = 1'b1;
          div_rst_next = 1'b0;
        end else begin
          sel_next = TAP_MID;
          bypass_next = 1'b1;
        end

      SEARCH: begin
        sel_next = TAP_MID;
        bypass_next = 1'b1;
        div_rst_next = !counting_next;
      end

      // fbdiv runs free at the mid tap for a few cycles, so the ring's open-loop fb period can be seen
      // just before the close, and is restarted once more for the close itself
      RETURN: begin
        sel_next = TAP_MID;
        bypass_next = 1'b1;
        div_rst_next = cycle_next < 7'd2 || cycle_next == 7'(RETURN_WAIT - 1);
      end

      TRIM: begin
        sel_next = trim_high_next ? TAP_HIGH : TAP_LOW;
        bypass_next = 1'b1;
        div_rst_next = !counting_next;
      end

      ACQUIRE, LOCKED: begin
        closed_next = 1'b1;
        div_rst_next = 1'b0;
      end

      default: ;
    endcase
  end

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      state <= START;
      cycle <= '0;
      counting <= 1'b0;
      stopping <= 1'b0;
      bit_index <= 2'd3;
      trim_high <= 1'b0;
      count_start <= '0;
      count_low <= '0;
      count_high <= '0;
      window_cycle <= '0;
      window_ok <= 1'b0;
      pwin_run <= '0;
      pwin_misses <= '0;
      band <= 4'd0;
      code <= 3'd0;
      n <= 4'd10;
      sel <= TAP_OFF;
      bypass <= 1'b0;
      pfd_en <= 1'b0;
      pump_en <= 1'b0;
      div_rst <= 1'b1;
      out_en <= 1'b0;
      lock <= 1'b0;
      cal_fail <= 1'b0;
      trim_sat <= 1'b0;
    end else begin
      state <= state_next;
      cycle <= cycle_next;
      counting <= counting_next;
      stopping <= stopping_next;
      trim_high <= trim_high_next;

      sel <= sel_next;
      bypass <= bypass_next;
      pfd_en <= closed_next;
      pump_en <= closed_next;
      div_rst <= div_rst_next;
      lock <= state_next == LOCKED;
      out_en <= ctrl_out_en_on_lock && !stopping_next
                && (state_next == LOCKED || (state_next == ACQUIRE && out_en));

      // new sequence
      if (state_next == START && !stopping_next) begin
        cal_fail <= 1'b0;
        trim_sat <= 1'b0;
        count_low <= '0;
        count_high <= '0;
        if (cycle_next == 7'd2) n <= n_shadow;
      end

      // window start, taken while fbdiv is held
      if (!counting && state != ACQUIRE && state != LOCKED) count_start <= fb_count;

      // band search
      if (state != SEARCH && state_next == SEARCH) begin
        bit_index <= 2'd3;
        band <= 4'b1000;
      end
      if (state == START && state_next != START && ctrl_force_band) band <= band_forced;
      if (search_done) begin
        band[bit_index] <= search_keep;
        if (bit_index != 2'd0) begin
          band[bit_index - 2'd1] <= 1'b1;
          bit_index <= bit_index - 2'd1;
        end
      end

      // gain trim, judged in the first cycle back at mid
      if (trim_done && !trim_high) count_low <= window_count;
      if (trim_done && trim_high) count_high <= window_count;
      if (state == RETURN && cycle == 7'd0 && trim_high) begin
        cal_fail <= trim_fail;
        trim_sat <= trim_saturated;
        code <= trim_code;
      end
      if (state != RETURN && state_next == RETURN && ctrl_force_code) code <= code_forced;

      // lock windows
      if (state_next == ACQUIRE || state_next == LOCKED) begin
        window_cycle <= window_cycle + 5'd1;
        if (window_end) begin
          count_start <= fb_count;
          window_ok <= window_in_range;
        end
      end else begin
        window_cycle <= '0;
        window_ok <= 1'b0;
      end
      if (loss) window_ok <= 1'b0;

      if ((state_next == ACQUIRE || state_next == LOCKED) && pwin_sync) begin
        if (pwin_run != 6'(PWIN_RUN)) pwin_run <= pwin_run + 6'd1;
        pwin_misses <= '0;
      end else if (state_next == ACQUIRE || state_next == LOCKED) begin
        pwin_run <= '0;
        if (pwin_misses != 3'(PWIN_MISSES)) pwin_misses <= pwin_misses + 3'd1;
      end else begin
        pwin_run <= '0;
        pwin_misses <= '0;
      end
    end

  // register writes
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ctrl_enable <= 1'b1;
      ctrl_auto_recal <= 1'b0;
      ctrl_force_band <= 1'b0;
      ctrl_force_code <= 1'b0;
      ctrl_out_en_on_lock <= 1'b1;
      bad_address <= 1'b0;
      n_shadow <= 4'd10;
      band_forced <= 4'd0;
      code_forced <= 3'd0;
      lock_lost <= 1'b0;
      bad_n <= 1'b0;
    end else begin
      if (reg_we)
        case (reg_addr)
          ADDR_CTRL: begin
            ctrl_enable <= reg_wdata[0];
            ctrl_auto_recal <= reg_wdata[1];
            ctrl_force_band <= reg_wdata[2];
            ctrl_force_code <= reg_wdata[3];
            ctrl_out_en_on_lock <= reg_wdata[4];
            if (reg_wdata[7]) bad_address <= 1'b0;
          end
          ADDR_DIV:
            if (div_valid) begin
              n_shadow <= reg_wdata[3:0];
              bad_n <= 1'b0;
            end else begin
              bad_n <= 1'b1;
            end
          ADDR_BAND: band_forced <= reg_wdata[3:0];
          ADDR_CODE: code_forced <= reg_wdata[2:0];
          ADDR_STATUS: begin
            if (reg_wdata[1]) lock_lost <= 1'b0;
            if (reg_wdata[4]) bad_n <= 1'b0;
          end
          default: bad_address <= 1'b1;
        endcase

      // a loss in the same cycle as a clear still counts
      if (loss) lock_lost <= 1'b1;
    end

endmodule
