// Start-up search that tunes the output tank by comparing held detector peaks.
`timescale 1ns/1ps

module tune_fsm (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] start_code,
  input  logic       \force ,
  input  logic [3:0] force_code,
  input  logic       cmp,
  output logic [3:0] code,
  output logic       det_en,
  output logic       track_a,
  output logic       track_b,
  output logic       reset_a,
  output logic       reset_b,
  output logic       strobe_en,
  output logic       done,
  output logic       clock_en
);

  localparam logic [1:0] START = 2'd0, SEARCH = 2'd1, FINISH = 2'd2, IDLE = 2'd3;
  localparam logic [1:0] COARSE = 2'd0, COARSE_BACK = 2'd1, FINE = 2'd2, FINE_BACK = 2'd3;

  // RESET SYNCHRONISER
  logic [1:0] sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign rst_sync_n = sync[1];

  // STATE
  logic [1:0] state;
  logic       half;        // next rising edge is the second of the step
  logic       cap;         // hold cap of the current step (1 = B)
  logic       primed;      // both hold caps have been filled once
  logic       rise;        // last decision, as "newer peak larger"
  logic [1:0] mode;
  logic       down;
  logic [3:0] origin, head, best, coarse_best;
  logic       may_reverse;
  logic       clock_on;
  logic [3:0] code_next, code_older;
  logic       step_newer, step_older;   // the code is a walk step whose comparison counts

  // Track and reset outputs change on both clock edges. Each is the XOR of a
  // rising-edge and a falling-edge flop, so only one input moves per edge.
  logic       track_a_p, track_a_n, track_b_p, track_b_n;
  logic       reset_a_p, reset_a_n, reset_b_p, reset_b_n;
  logic [3:0] code_q;
  logic       started;

  assign track_a = track_a_p ^ track_a_n;
  assign track_b = track_b_p ^ track_b_n;
  assign reset_a = reset_a_p ^ reset_a_n;
  assign reset_b = reset_b_p ^ reset_b_n;
  assign code    = started ? code_q : start_code;

  // clock_en also follows rst_n directly. In co-simulation the RTL gets no
  // reset edge at time zero, so its flops clear only on a clock edge, which
  // the gated clock must then pass.
  assign clock_en = !rst_n || clock_on;

  // WALK PLANNER
  // Runs at the first rising edge of every step. The decision that arrives
  // there is about the code applied two steps earlier, so one code is always
  // applied before the outcome of the previous step is known.
  logic [1:0] plan_mode;
  logic       plan_down, plan_may_reverse, plan_finish, plan_drop;
  logic [3:0] plan_origin, plan_head, plan_best, plan_coarse_best, plan_code;
  logic       plan_step;

  // fine walks stay within 3 codes of the coarse result
  function automatic int lower_bound(input logic [1:0] walk, input logic [3:0] centre);
    if (walk == COARSE || walk == COARSE_BACK) return 0;
    return (centre < 4'd3) ? 0 : int'(centre) - 3;
  endfunction

  function automatic int upper_bound(input logic [1:0] walk, input logic [3:0] centre);
    if (walk == COARSE || walk == COARSE_BACK) return 15;
    return (centre > 4'd12) ? 15 : int'(centre) + 3;
  endfunction

  function automatic int moved(input logic [3:0] from, input logic [1:0] walk, input logic downward);
    int stride;
    stride = (walk == COARSE || walk == COARSE_BACK) ? 4 : 1;
    return downward ? int'(from) - stride : int'(from) + stride;
  endfunction

  function automatic logic in_bounds(input int value, input int lo, input int hi);
    return value >= lo && value <= hi;
  endfunction

  always_comb begin
    logic       fell, first_fell, ending;
    int         target;

    plan_mode        = mode;
    plan_down        = down;
    plan_origin      = origin;
    plan_head        = head;
    plan_best        = best;
    plan_coarse_best = coarse_best;
    plan_may_reverse = may_reverse;
    plan_finish      = 1'b0;
    plan_drop        = 1'b0;
    fell             = 1'b0;
    first_fell       = 1'b0;

    // decision on the code two steps back
    if (step_older) begin
      if (rise) begin
        plan_best        = code_older;
        plan_may_reverse = 1'b0;
      end else begin
        fell       = 1'b1;
        first_fell = may_reverse;
      end
    end

    // the walk ends on a fall, or at its bound once no step is in flight
    target = moved(head, mode, down);
    ending = fell || (!in_bounds(target, lower_bound(mode, coarse_best), upper_bound(mode, coarse_best)) && !step_newer);

    // next walk; a reversed walk that cannot move ends at once
    for (int hop = 0; hop < 2; hop++) begin
      if (ending && !plan_finish) begin
        plan_drop = 1'b1;
        if (plan_mode == COARSE && first_fell) begin
          plan_mode = COARSE_BACK;
          plan_down = !plan_down;
        end else if (plan_mode == COARSE || plan_mode == COARSE_BACK) begin
          plan_mode        = FINE;
          plan_coarse_best = plan_best;
          if (!in_bounds(moved(plan_best, FINE, plan_down), lower_bound(FINE, plan_best), upper_bound(FINE, plan_best)))
            plan_down = !plan_down;
        end else if (plan_mode == FINE && first_fell) begin
          plan_mode = FINE_BACK;
          plan_down = !plan_down;
        end else begin
          plan_finish = 1'b1;
        end
        plan_origin      = plan_best;
        plan_head        = plan_best;
        plan_may_reverse = (plan_mode == COARSE || plan_mode == FINE);
        ending = !plan_finish && !in_bounds(moved(plan_best, plan_mode, plan_down),
                                         lower_bound(plan_mode, plan_coarse_best),
                                         upper_bound(plan_mode, plan_coarse_best));
        first_fell = ending && plan_may_reverse;
      end
    end

    // next code
    plan_code = plan_best;
    plan_step = 1'b0;
    if (!plan_finish) begin
      target = moved(plan_head, plan_mode, plan_down);
      if (plan_mode == FINE && plan_may_reverse && plan_head != plan_origin && code_next == plan_head
          && in_bounds(moved(plan_origin, FINE, !plan_down), lower_bound(FINE, plan_coarse_best),
                    upper_bound(FINE, plan_coarse_best))) begin
        // Return to the origin while the first fine step is undecided, so a
        // reversal can start from a fresh measurement of the origin.
        plan_code = plan_origin;
      end else if (code_next != plan_head) begin
        plan_code = plan_head;
      end else if (in_bounds(target, lower_bound(plan_mode, plan_coarse_best), upper_bound(plan_mode, plan_coarse_best))) begin
        plan_head = 4'(target);
        plan_code = 4'(target);
        plan_step = 1'b1;
      end else begin
        // at the bound: measure the previous code, the best one if the head falls
        plan_code = 4'(moved(plan_head, plan_mode, !plan_down));
      end
    end
  end

  // RISING EDGE
  logic first_edge, step_edge, half_edge;
  assign first_edge = state == START;
  assign step_edge  = state == SEARCH && !half;
  assign half_edge  = state == SEARCH && half;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state       <= START;
      half        <= 1'b1;
      cap         <= 1'b0;
      primed      <= 1'b0;
      rise        <= 1'b0;
      mode        <= COARSE;
      down        <= 1'b0;
      origin      <= '0;
      head        <= '0;
      best        <= '0;
      coarse_best <= '0;
      may_reverse <= 1'b1;
      code_next   <= '0;
      code_older  <= '0;
      step_newer  <= 1'b0;
      step_older  <= 1'b0;
      strobe_en   <= 1'b0;
      det_en      <= 1'b1;
      done        <= 1'b0;
      clock_on    <= 1'b1;
      track_a_p   <= 1'b0;
      track_b_p   <= 1'b0;
      reset_a_p   <= 1'b1;
      reset_b_p   <= 1'b1;
    end else begin
      half <= !half;

      if (\force && (state == START || state == SEARCH)) begin
        state     <= FINISH;
        code_next <= force_code;
        det_en    <= 1'b0;
        strobe_en <= 1'b0;
      end else if (first_edge) begin
        // step 0 measures the start code on cap A
        state  <= SEARCH;
        mode   <= COARSE;
        down   <= start_code > 4'd11;
        origin <= start_code;
        head   <= start_code;
        best   <= start_code;
        code_next <= start_code;
      end else if (step_edge) begin
        // isolate the tracking cap and plan the next code
        track_a_p   <= track_a_n;
        track_b_p   <= track_b_n;
        cap         <= !cap;
        primed      <= 1'b1;
        mode        <= plan_mode;
        down        <= plan_down;
        origin      <= plan_origin;
        head        <= plan_head;
        best        <= plan_best;
        coarse_best <= plan_coarse_best;
        may_reverse <= plan_may_reverse;
        code_older  <= code_next;
        step_older  <= plan_drop ? 1'b0 : step_newer;
        step_newer  <= plan_step;
        if (plan_finish) begin
          state     <= FINISH;
          code_next <= plan_best;
        end else begin
          code_next <= plan_code;
          strobe_en <= primed;
        end
      end else if (half_edge) begin
        // sample the latch, reset the older cap
        strobe_en <= 1'b0;
        rise      <= cap ? cmp : !cmp;
        if (cap) reset_b_p <= !reset_b_n;
        else     reset_a_p <= !reset_a_n;
      end else if (state == FINISH) begin
        state     <= IDLE;
        done      <= 1'b1;
        det_en    <= 1'b0;
        clock_on  <= 1'b0;
        strobe_en <= 1'b0;
        track_a_p <= track_a_n;
        track_b_p <= track_b_n;
        reset_a_p <= !reset_a_n;
        reset_b_p <= !reset_b_n;
      end
    end
  end

  // FALLING EDGE
  // The code follows the planner here, half a clock after the cap is
  // isolated. Tracking starts on the falling edge after the cap's reset.
  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      code_q    <= '0;
      started   <= 1'b0;
      track_a_n <= 1'b0;
      track_b_n <= 1'b0;
      reset_a_n <= 1'b0;
      reset_b_n <= 1'b0;
    end else begin
      code_q  <= code_next;
      started <= state != START;
      if (state == SEARCH && !half) begin
        if (cap) begin
          reset_b_n <= reset_b_p;
          track_b_n <= !track_b_p;
        end else begin
          reset_a_n <= reset_a_p;
          track_a_n <= !track_a_p;
        end
      end
    end
  end

endmodule
