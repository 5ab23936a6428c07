// Start-up search that tunes the output tank by comparing held detector peaks.
`timescale 1ns/1ps

module tune_fsm (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] start_code,
  input  logic       force_en,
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

  typedef enum logic [1:0] {START, SEARCH, FINISH, IDLE} state_t;
  typedef enum logic [1:0] {COARSE, COARSE_BACK, SWEEP} walk_t;

  // A visit in flight: the code applied, and how its comparison with the code
  // before it counts once the latch decides
  typedef struct packed {
    logic [3:0] code;
    logic       counted;     // the comparison with its predecessor counts
    logic       first;       // that comparison is the walk's first
    logic       upward;      // the code lies above its predecessor
  } visit_t;

  // RESET SYNCHRONISER
  logic [1:0] sync;
  logic       rst_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign rst_sync_n = sync[1];

  // STATE
  state_t     state;
  logic       half;          // next rising edge is the second of the step
  logic       cap;           // hold cap of the current step (1 = B)
  logic       primed;        // both hold caps have been filled once
  logic       rise;          // last decision, as "newer peak larger"
  walk_t      walk;
  logic       walk_open;     // the walk may still step
  logic       down;
  logic       first_step;    // the walk's next step is its first
  logic [3:0] origin, head, top, centre;
  logic [3:0] index;         // sweep position
  logic [3:0] above;         // sweep pairs that put the peak above their midpoint
  logic       clock_on;
  visit_t     newer;         // applied at the last falling edge or the next
  visit_t     older;         // the visit before it, whose decision arrives next

  // Track and reset outputs change on both clock edges. Each is the XOR of a
  // rising-edge and a falling-edge flop, so only one input moves per edge.
  logic       track_a_p, track_a_n, track_b_p, track_b_n;
  logic       reset_a_p, reset_a_n, reset_b_p, reset_b_n;
  logic [3:0] code_q;
  logic       started;

  // Both caps stay reset while the synchroniser holds the logic, and both
  // resets fall together on the rising edge that releases it, one clock
  // before cap A's first visit. The source bleed then runs for 10 ns before
  // the first visit of each cap, as it does before every later visit.
  assign track_a = track_a_p ^ track_a_n;
  assign track_b = track_b_p ^ track_b_n;
  assign reset_a = !rst_sync_n || (reset_a_p ^ reset_a_n);
  assign reset_b = !rst_sync_n || (reset_b_p ^ reset_b_n);
  assign code    = started ? code_q : start_code;

  // clock_en also follows rst_n directly. In co-simulation the RTL gets no
  // reset edge at time zero, so its flops clear only on a clock edge, which
  // the gated clock must then pass.
  assign clock_en = !rst_n || clock_on;

  // WALK PLANNER
  // Runs at the first rising edge of every step. The decision that arrives
  // there is about the code applied two steps earlier, so one code is always
  // applied before the outcome of the previous step is known.
  //
  // The coarse walk climbs in strides of 4 and reverses once if its first
  // step falls. The sweep then measures codes 4 and 3 apart in turn around
  // the coarse top, so each comparison tells on which side of the pair's
  // midpoint the peak lies, and the midpoints advance by half a code. The
  // final code follows from the number of pairs that put the peak above
  // their midpoint. A pair 3 or 4 codes apart differs by several times the
  // latch offset unless the peak lies within about half a code of its
  // midpoint, where neighbouring codes alone would not.
  localparam int SWEEP_LENGTH = 9;

  walk_t      plan_walk;
  logic       plan_open, plan_down, plan_first, plan_finish, plan_drop, plan_counted, plan_first_step;
  logic       plan_upward;
  logic [3:0] plan_head, plan_top, plan_centre, plan_index, plan_above, plan_code;

  // code of each sweep position, relative to the centre
  function automatic int sweep_offset(input logic [3:0] position);
    case (position)
      4'd0:    return -4;
      4'd1:    return 0;
      4'd2:    return -3;
      4'd3:    return 1;
      4'd4:    return -2;
      4'd5:    return 2;
      4'd6:    return -1;
      4'd7:    return 3;
      4'd8:    return 0;
      default: return 0;
    endcase
  endfunction

  // Near the ends of the bank the sweep's codes are clipped, so its
  // midpoints are taken from the codes it measures.
  function automatic logic [3:0] sweep_code(input logic [3:0] middle, input logic [3:0] position);
    int value;
    value = int'(middle) + sweep_offset(position);
    return 4'((value < 0) ? 0 : (value > 15) ? 15 : value);
  endfunction

  // twice the midpoint of the pair that ends at a position
  function automatic int pair_sum(input logic [3:0] middle, input int position);
    if (position < 1)
      return int'(sweep_code(middle, 4'd0)) + int'(sweep_code(middle, 4'd1)) - 1;
    if (position > SWEEP_LENGTH - 1)
      return int'(sweep_code(middle, 4'(SWEEP_LENGTH - 2))) + int'(sweep_code(middle, 4'(SWEEP_LENGTH - 1))) + 1;
    return int'(sweep_code(middle, 4'(position - 1))) + int'(sweep_code(middle, 4'(position)));
  endfunction

  always_comb begin
    logic reverse, pending;
    int   target;

    plan_walk       = walk;
    plan_open       = walk_open;
    plan_down       = down;
    plan_first      = first_step;
    plan_head       = head;
    plan_top        = top;
    plan_centre     = centre;
    plan_index      = index;
    plan_above      = above;
    plan_finish     = 1'b0;
    plan_drop       = 1'b0;
    plan_counted    = 1'b0;
    plan_first_step = 1'b0;
    plan_upward     = 1'b0;
    plan_code       = head;
    reverse         = 1'b0;

    // decision on the code two steps back
    if (older.counted) begin
      if (walk == SWEEP) begin
        plan_above = above + 4'(older.upward ? rise : !rise);
      end else if (rise) begin
        plan_top = older.code;
      end else begin
        plan_open = 1'b0;
        plan_drop = 1'b1;
        reverse   = older.first && walk == COARSE;
      end
    end
    pending = newer.counted && !plan_drop;

    // a walk at its bound closes
    if (walk == SWEEP) begin
      target = int'(sweep_code(centre, index + 4'd1));
      if (index == 4'(SWEEP_LENGTH - 1)) plan_open = 1'b0;
    end else begin
      // the last stride is cut short at the end of the bank
      target = plan_down ? int'(plan_head) - 4 : int'(plan_head) + 4;
      target = (target < 0) ? 0 : (target > 15) ? 15 : target;
      if (target == int'(plan_head)) plan_open = 1'b0;
    end

    if (plan_open) begin
      plan_head       = 4'(target);
      plan_code       = 4'(target);
      plan_counted    = 1'b1;
      plan_upward     = target > int'(head);
      plan_first_step = plan_first;
      plan_first      = 1'b0;
      if (walk == SWEEP) plan_index = index + 4'd1;
    end else if (reverse) begin
      // measure the origin afresh, then walk the other way
      plan_walk  = COARSE_BACK;
      plan_down  = !down;
      plan_head  = origin;
      plan_code  = origin;
      plan_open  = 1'b1;
      plan_first = 1'b1;
    end else if (pending) begin
      // hold the code until the last step of the walk is decided
      plan_code = plan_head;
    end else if (walk != SWEEP) begin
      plan_walk   = SWEEP;
      plan_centre = (plan_top < 4'd1) ? 4'd1 : (plan_top > 4'd14) ? 4'd14 : plan_top;
      plan_index  = '0;
      plan_above  = '0;
      plan_head   = sweep_code(plan_centre, 4'd0);
      plan_code   = sweep_code(plan_centre, 4'd0);
      plan_open   = 1'b1;
    end else begin
      // the peak lies between the midpoints of the pairs that end at
      // positions above and above + 1
      plan_finish = 1'b1;
      plan_code   = 4'((pair_sum(centre, int'(plan_above)) + pair_sum(centre, int'(plan_above) + 1) + 2) / 4);
    end
  end

  // RISING EDGE
  logic first_edge, step_edge, half_edge;
  assign first_edge = state == START;
  assign step_edge  = state == SEARCH && !half;
  assign half_edge  = state == SEARCH && half;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state         <= START;
      half          <= 1'b1;
      cap           <= 1'b0;
      primed        <= 1'b0;
      rise          <= 1'b0;
      walk          <= COARSE;
      walk_open     <= 1'b1;
      down          <= 1'b0;
      first_step    <= 1'b1;
      origin        <= '0;
      head          <= '0;
      top           <= '0;
      centre        <= '0;
      index         <= '0;
      above         <= '0;
      newer         <= '0;
      older         <= '0;
      strobe_en     <= 1'b0;
      det_en        <= 1'b1;
      done          <= 1'b0;
      clock_on      <= 1'b1;
      track_a_p     <= 1'b0;
      track_b_p     <= 1'b0;
      reset_a_p     <= 1'b0;
      reset_b_p     <= 1'b0;
    end else begin
      half <= !half;

      if (force_en && (state == START || state == SEARCH)) begin
        state      <= FINISH;
        newer.code <= force_code;
        det_en     <= 1'b0;
        strobe_en  <= 1'b0;
      end else if (first_edge) begin
        // step 0 measures the start code on cap A, reset for half a clock first
        state      <= SEARCH;
        reset_a_p  <= !reset_a_n;
        walk       <= COARSE;
        walk_open  <= 1'b1;
        down       <= start_code > 4'd11;
        first_step <= 1'b1;
        origin     <= start_code;
        head       <= start_code;
        top        <= start_code;
        newer.code <= start_code;
      end else if (step_edge) begin
        // isolate the tracking cap and plan the next code
        track_a_p     <= track_a_n;
        track_b_p     <= track_b_n;
        cap           <= !cap;
        primed        <= 1'b1;
        walk          <= plan_walk;
        walk_open     <= plan_open;
        down          <= plan_down;
        first_step    <= plan_first;
        head          <= plan_head;
        top           <= plan_top;
        centre        <= plan_centre;
        index         <= plan_index;
        above         <= plan_above;
        older.code    <= newer.code;
        older.counted <= newer.counted && !plan_drop;
        older.first   <= newer.first;
        older.upward  <= newer.upward;
        newer.code    <= plan_code;
        newer.counted <= plan_counted;
        newer.first   <= plan_first_step;
        newer.upward  <= plan_upward;
        if (plan_finish) state <= FINISH;
        else             strobe_en <= primed;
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
      code_q  <= newer.code;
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
