// Rumzo access sequencer. A timer group, clocked through every access and its
// KEEP tail, counts each phase on a Johnson ring and decides READY; a phase
// group, clocked only on the edge that ends a phase or takes a request, steps
// the one-hot phases and the outputs, and computes the next phase's load one
// phase ahead. Every path is at most two gates from flop to flop, so that the
// kit cells keep count at the slow corner with wire on their nets.

module rumzo_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       req,
  input  logic       we,
  input  logic [1:0] t_dis,
  input  logic [1:0] t_cut,
  input  logic [2:0] t_wl,
  input  logic [1:0] t_sns,
  output logic       ready,
  output logic       acc,
  output logic       wl_en,
  output logic       rl_en,
  output logic       bl_float,
  output logic       wr_en,
  output logic       sa_en,
  output logic       keep
);

  // REQ changes 0.2 ns after CLK, before the gated clock reaches the timer's
  // flops at the slow corner, so the timer's one-gate paths from REQ take it
  // through a delay cell. WE reaches the phase group the same way. The staged
  // reset lets WL_EN pull the selected word-line down before ACC returns
  // every word-line to the idle level, whether CLK runs or not.
  logic req_late, we_late, rst_between, rst_staged;

`ifdef RUMZO_CELLS
  sg13g2_dlygate4sd1_1 req_delay (.A(req), .X(req_late));
  sg13g2_dlygate4sd1_1 we_delay (.A(we), .X(we_late));
  sg13g2_dlygate4sd3_1 reset_delay_first (.A(rst_n), .X(rst_between));
  sg13g2_dlygate4sd3_1 reset_delay_second (.A(rst_between), .X(rst_staged));
`else
  assign req_late = req;
  assign we_late = we;
  assign rst_between = rst_n;
  assign rst_staged = rst_between;
`endif

  // Static loads, as ring states, for a read and for a write
  logic [3:0] dis_load, cut_load, sense_load;
  logic [3:0] read_word_load, write_word_load, read_after_load, write_after_load;
  logic [3:0] read_rest_load, write_rest_load;
  logic dis_single, cut_single, sense_single;
  logic read_after_single, write_after_single, read_rest_none, write_rest_none;

  rumzo_sequencer_loads loads (
    .t_dis, .t_cut, .t_wl, .t_sns,
    .dis_load, .cut_load, .sense_load,
    .read_word_load, .write_word_load, .read_after_load, .write_after_load,
    .read_rest_load, .write_rest_load, .dis_single, .cut_single, .sense_single,
    .read_after_single, .write_after_single, .read_rest_none, .write_rest_none
  );

  // WE selects between them last, one multiplexer deep, because it arrives
  // late
  logic [3:0] word_load, after_load, rest_load;
  logic after_single, rest_none, sense_next_single, dis_single_n;

  rumzo_mux2 word_load_mux [3:0] (.a0(read_word_load), .a1(write_word_load), .s(we_late),
    .x(word_load));
  rumzo_mux2 after_load_mux [3:0] (.a0(read_after_load), .a1(write_after_load), .s(we_late),
    .x(after_load));
  rumzo_mux2 rest_load_mux [3:0] (.a0(read_rest_load), .a1(write_rest_load), .s(we_late),
    .x(rest_load));
  rumzo_mux2 after_single_mux (.a0(read_after_single), .a1(write_after_single), .s(we_late),
    .x(after_single));
  rumzo_mux2 rest_none_mux (.a0(read_rest_none), .a1(write_rest_none), .s(we_late), .x(rest_none));

  assign sense_next_single = we_late || sense_single;
  assign dis_single_n = !dis_single;

  // Clock gates
  logic timer_enable, phase_enable, timer_gated, timer_clk, phase_clk;

`ifdef RUMZO_CELLS
  logic phase_gated;

  sg13g2_lgcp_1 timer_gate (.CLK(clk), .GATE(timer_enable), .GCLK(timer_gated));
  sg13g2_lgcp_1 phase_gate (.CLK(clk), .GATE(phase_enable), .GCLK(phase_gated));
  sg13g2_buf_8 timer_drive (.A(timer_gated), .X(timer_clk));
  sg13g2_buf_8 phase_drive (.A(phase_gated), .X(phase_clk));
`else
  // Behavioural model of sg13g2_lgcp_1, replaced by the cells in synthesis
  logic timer_latch, phase_latch;

  always_latch begin
    if (!clk) begin
      timer_latch = timer_enable;
      phase_latch = phase_enable;
    end
  end

  assign timer_gated = clk & timer_latch;
  assign timer_clk = timer_gated;
  assign phase_clk = clk & phase_latch;
`endif

  // Timer group state
  logic released, timer_released, phase_released, keep_n, idle, busy, ready_n, running, step;
  logic [3:0] ring, ring_n, ring_next, load_n;

  // Phase group state
  logic discharge, discharge_n, cut, cut_n, last, last_n, done, more, ending;
  logic [3:0] next_load;
  logic next_single, next_single_n, idle_phase;

  // Reset is asserted at once and released on a timer edge, so that no flop
  // sees its reset rise close to its clock. STEP alone follows RST_N, so that
  // it is low in reset and both gates stay shut while CLK runs; it is set on
  // the edge that releases the others, and READY rises on the next.
  rumzo_flop released_flop (.clk(timer_clk), .reset_n(rst_n), .d(1'b1), .q(released), .q_n());

`ifdef RUMZO_CELLS
  sg13g2_buf_4 timer_release_drive (.A(released), .X(timer_released));
  sg13g2_buf_8 phase_release_drive (.A(released), .X(phase_released));
`else
  assign timer_released = released;
  assign phase_released = released;
`endif

  // Gate enables. The timer runs while a request is offered, through an
  // access and its KEEP tail (KEEP is high from the request to the end of
  // the tail), and from the release of reset until READY. The phase group
  // takes the edge that ends a phase, or the one that takes a request.
  logic req_n, starting_n;

  rumzo_inv req_invert (.a(req), .y(req_n));
  rumzo_nand2 starting_gate (.a(rst_n), .b(ready_n), .y(starting_n));
  rumzo_nand3 timer_enable_gate (.a(req_n), .b(keep_n), .c(starting_n), .y(timer_enable));
  rumzo_o21ai phase_enable_gate (.a1(ready_n), .a2(req_n), .b1(running), .y(phase_enable));

  // A phase ends on STEP, or a request is taken in READY, where STEP is low.
  // The selects are drawn in copies, so that none drives more than two gate
  // inputs of the ring and STEP; the copies take READY from either of its flops.
  logic load_select, load_select_high, load_select_timer, load_hold, load_hold_high;

  rumzo_o21ai load_select_gate (.a1(ready_n), .a2(req_n), .b1(running), .y(load_select));
  rumzo_o21ai load_select_copy (.a1(busy), .a2(req_n), .b1(running), .y(load_select_high));
  rumzo_o21ai load_select_timer_gate (.a1(busy), .a2(req_n), .b1(running), .y(load_select_timer));
  rumzo_a21oi load_hold_gate (.a1(idle), .a2(req), .b1(step), .y(load_hold));
  rumzo_a21oi load_hold_copy (.a1(idle), .a2(req), .b1(step), .y(load_hold_high));

  // In READY the phase group leaves NEXT_LOAD and NEXT_SINGLE at zero, and
  // the loads of DIS come straight from the pins, so that a code changed in
  // READY applies to the next access
  logic single_any;

  rumzo_a21oi load_invert [3:0] (.a1(idle_phase), .a2(dis_load), .b1(next_load), .y(load_n));
  rumzo_inv single_invert (.a(next_single), .y(next_single_n));
  rumzo_o21ai single_any_gate (.a1(busy), .a2(dis_single_n), .b1(next_single_n), .y(single_any));

  // Ring: load on a phase end or a request, otherwise shift
  rumzo_a22oi ring_gate [3:0] (
    .a1({load_select_high, load_select_high, load_select, load_select}), .a2(load_n),
    .b1({load_hold_high, load_hold_high, load_hold, load_hold}), .b2({ring_n[2:0], ring[3]}),
    .y(ring_next));
  rumzo_flop ring_flop [3:0] (.clk(timer_clk), .reset_n(timer_released), .d(ring_next), .q(ring),
    .q_n(ring_n));

  // STEP marks a phase's last cycle, the one after the ring reaches zero. It
  // stays low in READY, where the ring counts the KEEP tail and KEEP falls
  // as the ring reaches zero.
  logic tail_zero, tail_done, step_single_n, step_zero_n, step_next;

  rumzo_nor3 tail_zero_gate (.a(ring[3]), .b(ring[0]), .c(idle), .y(tail_zero));
  rumzo_nor3 tail_done_gate (.a(ring[3]), .b(ring[0]), .c(busy), .y(tail_done));
  rumzo_nand2 step_single_gate (.a(load_select_timer), .b(single_any), .y(step_single_n));
  rumzo_nand2 step_zero_gate (.a(running), .b(tail_zero), .y(step_zero_n));
  rumzo_nand2 step_gate (.a(step_single_n), .b(step_zero_n), .y(step_next));
  rumzo_flop step_flop (.clk(timer_clk), .reset_n(rst_n), .d(step_next), .q(step), .q_n(running));

  // READY follows the end of the phase marked last by the phase group. READY
  // and IDLE hold one state in two flops with one D: READY drives the pin,
  // the gate enables and the phase group, IDLE most of the timer's logic.
  // Both take the gate's output ahead of its buffer, so that the pin and the
  // gate enables settle early.
  logic accept_n, stay, idle_next;

  rumzo_nand2 accept_gate (.a(idle), .b(req_late), .y(accept_n));
  rumzo_nand2 stay_gate (.a(step), .b(ending), .y(stay));
  rumzo_a22oi idle_gate (.a1(idle), .a2(req_late), .b1(busy), .b2(stay), .y(idle_next));
  rumzo_flop ready_flop (.clk(timer_gated), .reset_n(timer_released), .d(idle_next), .q(ready),
    .q_n(ready_n));
  rumzo_flop idle_flop (.clk(timer_gated), .reset_n(timer_released), .d(idle_next), .q(idle),
    .q_n(busy));

  // KEEP rises with the request and falls at the end of the tail. It clears
  // at once in reset, because the clock may be stopped.
  logic keep_next;

  rumzo_o21ai keep_gate (.a1(keep_n), .a2(tail_done), .b1(accept_n), .y(keep_next));
  rumzo_flop keep_flop (.clk(timer_clk), .reset_n(rst_n), .d(keep_next), .q(keep), .q_n(keep_n));

  // Phase group. The WL phase of a read or a write is where WL_EN and RL_EN
  // are both high. LAST is SNS for a read or WLL for a write, and DONE is
  // FIRE or HOLD. MORE is low in the phase before READY.
  logic we_n, word, word_n, wl_en_n, rl_en_n;
  logic write_word_n, read_word_n, cut_read_n, last_read_n, cut_write_n, last_write_n;

  rumzo_inv_strong idle_copy (.a(ready_n), .y(idle_phase));
  rumzo_inv we_invert (.a(we_late), .y(we_n));
  rumzo_nor2 word_gate (.a(wl_en_n), .b(rl_en_n), .y(word));
  rumzo_inv word_invert (.a(word), .y(word_n));
  rumzo_nand2 write_word_gate (.a(word), .b(we_late), .y(write_word_n));
  rumzo_nand2 read_word_gate (.a(word), .b(we_n), .y(read_word_n));
  rumzo_nand2 cut_read_gate (.a(cut), .b(we_n), .y(cut_read_n));
  rumzo_nand2 last_read_gate (.a(last), .b(we_n), .y(last_read_n));
  rumzo_nand2 cut_write_gate (.a(cut), .b(we_late), .y(cut_write_n));
  rumzo_nand2 last_write_gate (.a(last), .b(we_late), .y(last_write_n));

  // Outputs of the phase that starts on this edge. A write's RL falls for its
  // WLL cycle.
  logic wl_en_next, rl_en_next, acc_next, bl_float_next, wr_en_next, sa_en_next, more_next;

  rumzo_nand2 wl_en_gate (.a(cut_n), .b(write_word_n), .y(wl_en_next));
  rumzo_nand3 rl_en_gate (.a(discharge_n), .b(cut_n), .c(read_word_n), .y(rl_en_next));
  rumzo_nand3 acc_gate (.a(cut_n), .b(last_n), .c(word_n), .y(acc_next));
  rumzo_nand3 bl_float_gate (.a(cut_read_n), .b(last_read_n), .c(read_word_n), .y(bl_float_next));
  rumzo_nand3 wr_en_gate (.a(cut_write_n), .b(last_write_n), .c(write_word_n), .y(wr_en_next));
  rumzo_nor2 sa_en_gate (.a(last_n), .b(we_late), .y(sa_en_next));

  assign more_next = !((last && rest_none) || (done && !rest_none));

  // Length of the phase after the one that starts here, one-hot on the
  // phase that ends here. The phase before READY leaves both at zero.
  logic [3:0] load_first, load_second, load_third;
  logic single_first, single_second;

  rumzo_a22oi load_first_gate [3:0] (.a1(idle_phase), .a2(cut_load), .b1(discharge), .b2(word_load),
    .y(load_first));
  rumzo_a22oi load_second_gate [3:0] (.a1(cut), .a2(sense_load), .b1(last), .b2(after_load),
    .y(load_second));
  rumzo_nand2 load_third_gate [3:0] (.a(done), .b(rest_load), .y(load_third));
  rumzo_a22oi single_first_gate (.a1(idle_phase), .a2(cut_single), .b1(cut),
    .b2(sense_next_single), .y(single_first));
  rumzo_nand2 single_second_gate (.a(last), .b(after_single), .y(single_second));

  // Phase flops, reset with the timer
  rumzo_flop discharge_flop (.clk(phase_clk), .reset_n(phase_released), .d(idle_phase),
    .q(discharge), .q_n(discharge_n));
  rumzo_flop cut_flop (.clk(phase_clk), .reset_n(phase_released), .d(discharge), .q(cut),
    .q_n(cut_n));
  rumzo_flop last_flop (.clk(phase_clk), .reset_n(phase_released), .d(word), .q(last),
    .q_n(last_n));
  rumzo_flop more_flop (.clk(phase_clk), .reset_n(phase_released), .d(more_next), .q(more),
    .q_n(ending));
  rumzo_flop wl_en_flop (.clk(phase_clk), .reset_n(phase_released), .d(wl_en_next), .q(wl_en),
    .q_n(wl_en_n));

  always_ff @(posedge phase_clk or negedge phase_released) begin
    if (!phase_released) begin
      done <= 1'b0;
      sa_en <= 1'b0;
      next_load <= 4'b0000;
      next_single <= 1'b0;
    end else begin
      done <= last;
      sa_en <= sa_en_next;
      next_load <= ~(load_first & load_second & load_third);
      next_single <= !(single_first && single_second && word_n);
    end
  end

  // Staged outputs
  rumzo_flop rl_en_flop (.clk(phase_clk), .reset_n(rst_staged), .d(rl_en_next), .q(rl_en),
    .q_n(rl_en_n));

  always_ff @(posedge phase_clk or negedge rst_staged) begin
    if (!rst_staged) begin
      acc <= 1'b0;
      bl_float <= 1'b0;
      wr_en <= 1'b0;
    end else begin
      acc <= acc_next;
      bl_float <= bl_float_next;
      wr_en <= wr_en_next;
    end
  end

endmodule

// Phase lengths from the static T pins, as ring loads for a read and for a
// write. REST makes the idle share of back-to-back accesses at least 3/7.
(* keep_hierarchy *)
module rumzo_sequencer_loads (
  input  logic [1:0] t_dis,
  input  logic [1:0] t_cut,
  input  logic [2:0] t_wl,
  input  logic [1:0] t_sns,
  output logic [3:0] dis_load,
  output logic [3:0] cut_load,
  output logic [3:0] sense_load,
  output logic [3:0] read_word_load,
  output logic [3:0] write_word_load,
  output logic [3:0] read_after_load,
  output logic [3:0] write_after_load,
  output logic [3:0] read_rest_load,
  output logic [3:0] write_rest_load,
  output logic       dis_single,
  output logic       cut_single,
  output logic       sense_single,
  output logic       read_after_single,
  output logic       write_after_single,
  output logic       read_rest_none,
  output logic       write_rest_none
);

  // Ring states k steps ahead of zero. The ring runs 0000 0001 0011 0111
  // 1111 1110 1100 1000.
  function automatic logic [3:0] ahead(input int k);
    case (k)
      1: return 4'b1000;
      2: return 4'b1100;
      3: return 4'b1110;
      4: return 4'b1111;
      5: return 4'b0111;
      6: return 4'b0011;
      7: return 4'b0001;
      default: return 4'b0000;
    endcase
  endfunction

  // KEEP stays high for TAIL cycles after READY rises. It falls as the ring
  // reaches zero, a cycle before a phase of the same load would end.
  localparam int TAIL = 6;

  // Idle cycles (setup, rest and READY) against the ACC cycles of WL and
  // what follows it: 4 x idle >= 3 x ACC
  function automatic int rest_cycles(input int access_cycles, input int setup_cycles);
    int cycles;
    cycles = (3 * access_cycles + 3) / 4 - setup_cycles - 1;
    return (cycles < 0) ? 0 : cycles;
  endfunction

  int setup_cycles, word_cycles, read_rest, write_rest;
  logic [3:0] tail_load;

  always_comb begin
    setup_cycles = int'(t_dis) + int'(t_cut) + 2;
    word_cycles = int'(t_wl) + 1;
    if (word_cycles < 3) word_cycles = 3;

    // A read's WL, SNS and FIRE; a write's WL and HOLD
    read_rest = rest_cycles(word_cycles + int'(t_sns) + 2, setup_cycles);
    write_rest = rest_cycles(word_cycles + 1, setup_cycles);

    // A phase of n cycles loads the state n - 2 steps ahead, or sets STEP
    // at once where n is 1
    dis_load = ahead(int'(t_dis) - 1);
    dis_single = (t_dis == 2'd0);
    cut_load = ahead(int'(t_cut) - 1);
    cut_single = (t_cut == 2'd0);

    // A write's WL ends in its single WLL cycle
    read_word_load = ahead(word_cycles - 2);
    write_word_load = ahead(word_cycles - 3);
    sense_load = ahead(int'(t_sns) - 1);
    sense_single = (t_sns == 2'd0);

    // After SNS or WLL: REST, or READY and its tail
    read_rest_none = (read_rest == 0);
    write_rest_none = (write_rest == 0);
    read_after_load = read_rest_none ? ahead(TAIL - 1) : ahead(read_rest - 2);
    write_after_load = write_rest_none ? ahead(TAIL - 1) : ahead(write_rest - 2);
    read_after_single = (read_rest == 1);
    write_after_single = (write_rest == 1);
    tail_load = ahead(TAIL - 1);

    // READY's tail after REST, loaded as REST starts; zero where there is no
    // REST, because DONE is then the phase before READY
    read_rest_load = read_rest_none ? 4'b0000 : tail_load;
    write_rest_load = write_rest_none ? 4'b0000 : tail_load;
  end

endmodule

// Kit cells of the timer and the phase logic. Each maps to its sg13g2 cell
// under RUMZO_CELLS and to its function otherwise, so that the testbenches
// and synthesis see the same gates.
module rumzo_inv (input logic a, output logic y);
`ifdef RUMZO_CELLS
  sg13g2_inv_1 gate (.A(a), .Y(y));
`else
  assign y = !a;
`endif
endmodule

module rumzo_inv_strong (input logic a, output logic y);
`ifdef RUMZO_CELLS
  sg13g2_inv_2 gate (.A(a), .Y(y));
`else
  assign y = !a;
`endif
endmodule

module rumzo_nand2 (input logic a, b, output logic y);
`ifdef RUMZO_CELLS
  sg13g2_nand2_1 gate (.A(a), .B(b), .Y(y));
`else
  assign y = !(a && b);
`endif
endmodule

module rumzo_nand3 (input logic a, b, c, output logic y);
`ifdef RUMZO_CELLS
  sg13g2_nand3_1 gate (.A(a), .B(b), .C(c), .Y(y));
`else
  assign y = !(a && b && c);
`endif
endmodule

module rumzo_nor2 (input logic a, b, output logic y);
`ifdef RUMZO_CELLS
  sg13g2_nor2_1 gate (.A(a), .B(b), .Y(y));
`else
  assign y = !(a || b);
`endif
endmodule

module rumzo_nor3 (input logic a, b, c, output logic y);
`ifdef RUMZO_CELLS
  sg13g2_nor3_1 gate (.A(a), .B(b), .C(c), .Y(y));
`else
  assign y = !(a || b || c);
`endif
endmodule

// !((a1 | a2) & b1)
module rumzo_o21ai (input logic a1, a2, b1, output logic y);
`ifdef RUMZO_CELLS
  sg13g2_o21ai_1 gate (.A1(a1), .A2(a2), .B1(b1), .Y(y));
`else
  assign y = !((a1 || a2) && b1);
`endif
endmodule

// !((a1 & a2) | b1)
module rumzo_a21oi (input logic a1, a2, b1, output logic y);
`ifdef RUMZO_CELLS
  sg13g2_a21oi_1 gate (.A1(a1), .A2(a2), .B1(b1), .Y(y));
`else
  assign y = !((a1 && a2) || b1);
`endif
endmodule

// !((a1 & a2) | (b1 & b2))
module rumzo_a22oi (input logic a1, a2, b1, b2, output logic y);
`ifdef RUMZO_CELLS
  sg13g2_a22oi_1 gate (.A1(a1), .A2(a2), .B1(b1), .B2(b2), .Y(y));
`else
  assign y = !((a1 && a2) || (b1 && b2));
`endif
endmodule

// x = s ? a1 : a0
module rumzo_mux2 (input logic a0, a1, s, output logic x);
`ifdef RUMZO_CELLS
  sg13g2_mux2_1 gate (.A0(a0), .A1(a1), .S(s), .X(x));
`else
  assign x = s ? a1 : a0;
`endif
endmodule

// Flop with asynchronous reset and both outputs
module rumzo_flop (input logic clk, reset_n, d, output logic q, q_n);
`ifdef RUMZO_CELLS
  sg13g2_dfrbp_1 gate (.CLK(clk), .RESET_B(reset_n), .D(d), .Q(q), .Q_N(q_n));
`else
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) q <= 1'b0;
    else q <= d;
  end

  assign q_n = !q;
`endif
endmodule
