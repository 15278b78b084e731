// Sequencer reset from unknown and random states (Icarus)

`timescale 1ns / 10ps

module seq_reset_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic req = 1'b0;
  logic we = 1'b0;
  logic [1:0] t_dis = 2'd0, t_cut = 2'd0, t_sns = 2'd0;
  logic [2:0] t_wl = 3'd2;
  logic ready, acc, wl_en, rl_en, bl_float, wr_en, sa_en, keep;

  rumzo_sequencer dut (.*);

  bit clock_stopped = 1'b0;

  always #0.5 clk = clock_stopped ? 1'b0 : ~clk;

  int unknowns = 0;
  int stuck = 0;
  int trials = 0;
  int seed = 17;

  // Output bits that are X or Z, among those selected
  function automatic int count_unknown(input logic [7:0] select);
    logic [7:0] outputs;
    int n = 0;
    outputs = {ready, acc, wl_en, rl_en, bl_float, wr_en, sa_en, keep};
    for (int i = 0; i < 8; i++)
      if (select[i] && outputs[i] !== 1'b0 && outputs[i] !== 1'b1) n++;
    return n;
  endfunction

  // READY, WL_EN, SA_EN and KEEP clear at once, every output within a cycle
  // of reset, and READY rises on the second edge after release
  localparam logic [7:0] AT_ONCE = 8'b1010_0011;
  localparam logic [7:0] ALL = 8'hff;

  task automatic reset_and_check();
    #0.3 rst_n = 1'b0;
    #0.05 unknowns += count_unknown(AT_ONCE);
    repeat (2) @(posedge clk);
    #0.3 unknowns += count_unknown(ALL);
    release_and_check();
  endtask

  task automatic release_and_check();
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #0.3 unknowns += count_unknown(ALL);
    trials++;
  endtask

  task automatic deposit(input logic [26:0] state);
    {dut.released_flop.q, dut.keep_flop.q, dut.ready_flop.q, dut.idle_flop.q} = state[26:23];
    {dut.step_flop.q, dut.ring_flop[3].q, dut.ring_flop[2].q, dut.ring_flop[1].q} = state[22:19];
    {dut.ring_flop[0].q, dut.timer_latch, dut.phase_latch} = state[18:16];
    {dut.discharge_flop.q, dut.cut_flop.q, dut.last_flop.q, dut.more_flop.q} = state[15:12];
    {dut.wl_en_flop.q, dut.rl_en_flop.q, dut.done, dut.sa_en, dut.acc, dut.bl_float} = state[11:6];
    {dut.wr_en, dut.next_load, dut.next_single} = state[5:0];
  endtask

  // Reset held with the clock running and no request: neither clock gate
  // may pass an edge
  int gated_edges = 0;
  bit count_gated = 1'b0;

  always @(posedge dut.timer_clk) if (count_gated) gated_edges++;
  always @(posedge dut.phase_clk) if (count_gated) gated_edges++;

  task automatic running_reset_and_check();
    req = 1'b0;
    #0.3 rst_n = 1'b0;
    @(posedge clk);
    #0.1 count_gated = 1'b1;
    repeat (20) @(posedge clk);
    #0.3 count_gated = 1'b0;
    release_and_check();
  endtask

  // RST_N falls with the clock stopped: every output must clear without it
  task automatic stopped_reset_and_check();
    clock_stopped = 1'b1;
    #1 rst_n = 1'b0;
    #2 unknowns += count_unknown(ALL);
    if ({ready, acc, wl_en, rl_en, bl_float, wr_en, sa_en, keep} !== 8'h00) stuck++;
    clock_stopped = 1'b0;
    release_and_check();
  endtask

  initial begin
    // Power-up: RST_N low and the clock stopped, then running for two
    // cycles, while every register and the clock gate latch start unknown
    clock_stopped = 1'b1;
    rst_n = 1'b0;
    #3 unknowns += count_unknown(ALL);
    clock_stopped = 1'b0;
    repeat (2) @(posedge clk);
    #0.3 unknowns += count_unknown(ALL);
    release_and_check();

    // Unknown state deposited part way through operation
    for (int i = 0; i < 4; i++) begin
      @(posedge clk);
      #0.2;
      deposit('x);
      reset_and_check();
    end

    // Random states, with the T pins at random codes
    for (int i = 0; i < 64; i++) begin
      @(posedge clk);
      #0.2;
      {t_dis, t_cut, t_wl, t_sns} = $urandom(seed);
      deposit($urandom);
      reset_and_check();
    end

    // Random states, then reset with the clock stopped
    for (int i = 0; i < 16; i++) begin
      @(posedge clk);
      #0.2;
      deposit($urandom);
      stopped_reset_and_check();
    end

    // Random states, then reset held with the clock running
    for (int i = 0; i < 16; i++) begin
      @(posedge clk);
      #0.2;
      deposit($urandom);
      running_reset_and_check();
    end

    $display("reset_trials = %0d", trials);
    $display("reset_gated_edges = %0d", gated_edges);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_stuck = %0d", stuck);
    $finish;
  end

endmodule
