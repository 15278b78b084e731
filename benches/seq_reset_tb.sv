// Sequencer reset from unknown and random states (Icarus)

`timescale 1ns / 10ps

module seq_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic req = 1'b0;
  logic we = 1'b0;
  logic [1:0] t_dis = 2'd0, t_cut = 2'd0, t_sns = 2'd0;
  logic [2:0] t_wl = 3'd2;
  logic ready, acc, wl_en, rl_en, bl_float, wr_en, sa_en, keep;

  rumzo_sequencer dut (.*);

  always #0.5 clk = ~clk;

  int unknowns = 0;
  int trials = 0;
  int seed = 17;

  // Output bits that are X or Z
  function automatic int count_unknown();
    logic [7:0] outputs;
    int n = 0;
    outputs = {ready, acc, wl_en, rl_en, bl_float, wr_en, sa_en, keep};
    for (int i = 0; i < 8; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) n++;
    return n;
  endfunction

  task automatic reset_and_check();
    #0.3 rst_n = 1'b0;
    #0.05 unknowns += count_unknown();
    repeat (2) @(posedge clk);
    #0.3 unknowns += count_unknown();
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #0.3 unknowns += count_unknown();
    trials++;
  endtask

  initial begin
    // Power-up: every register and the clock gate latch unknown
    reset_and_check();

    // Unknown state deposited part way through operation
    for (int i = 0; i < 4; i++) begin
      @(posedge clk);
      #0.2;
      dut.group = 2'bxx;
      dut.last = 1'bx;
      dut.count = 3'bxxx;
      dut.enable_latch = 1'bx;
      reset_and_check();
    end

    // Random states, with the T pins at random codes
    for (int i = 0; i < 64; i++) begin
      @(posedge clk);
      #0.2;
      {t_dis, t_cut, t_wl, t_sns} = $urandom(seed);
      dut.group = $urandom;
      dut.last = $urandom;
      dut.count = $urandom;
      dut.enable_latch = $urandom;
      reset_and_check();
    end

    $display("reset_trials = %0d", trials);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
