// Bench requesters on a behavioural memory: the strobes, the expected levels and both
// counts of wrong bits, with every cell good or with one cell that cannot hold a one.
`timescale 1ps/1ps

module memory_model #(
  parameter int StuckWord = -1,
  parameter int StuckBit = 0
) (
  input  logic        wr_en,
  input  logic        sa_en,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  output logic [15:0] dout
);

  logic [15:0] words [16];

  initial dout = '0;

  always @(posedge wr_en) #300 begin
    words[addr] = din;
    if (addr == StuckWord) words[addr][StuckBit] = 1'b0;
  end

  // DOUT settles 600 ps after SA_EN, about the drawn amplifier at ss
  always @(posedge sa_en) #600 dout = words[addr];

endmodule

module strobe_checker #(
  parameter int Width = 16,
  parameter int SteadyPs = 900
) (
  input  logic             strobe,
  input  logic [Width-1:0] dout,
  input  logic [Width-1:0] expected
);

  int strobes = 0, wrong = 0, late = 0;
  time last_change = 0;

  always @(dout or expected) last_change = $time;

  // DOUT and the expected levels must have been steady for a while at each strobe
  always @(posedge strobe) begin
    strobes++;
    if ($time - last_change < SteadyPs) late++;
    for (int b = 0; b < Width; b++) wrong += int'(dout[b] != expected[b]);
  end

endmodule

module macro_test #(parameter int StuckWord = -1);
  logic clk = 0, rst_n = 0;
  logic [27:0] outputs;
  logic [15:0] dout, din;

  always #500 clk = ~clk;
  initial #2700 rst_n = 1;

  rumzo_macro_cosim dut (.inputs({clk, rst_n, 9'b000001000, dout}), .outputs(outputs));

  for (genvar b = 0; b < 16; b++) assign din[b] = outputs[14 + b % 2];

  memory_model #(.StuckWord(StuckWord), .StuckBit(5)) memory (
    .wr_en(outputs[22]), .sa_en(outputs[21]), .addr(outputs[19:16]), .din(din), .dout(dout));

  logic [15:0] expected;
  for (genvar b = 0; b < 16; b++) assign expected[b] = outputs[1 + b % 2];

  strobe_checker monitor (.strobe(outputs[0]), .dout(dout), .expected(expected));

  logic finished = 0;
  int model_errors;
  initial begin
    wait (outputs[3]);
    model_errors = outputs[13:4];
    finished = 1;
  end
endmodule

module march_test #(parameter int StuckWord = -1);
  logic clk = 0, rst_n = 0;
  logic [26:0] outputs;
  logic [15:0] dout;

  always #500 clk = ~clk;
  initial #2700 rst_n = 1;

  rumzo_march_cosim dut (.inputs({clk, rst_n, 9'b000001000, dout}), .outputs(outputs));

  memory_model #(.StuckWord(StuckWord), .StuckBit(5)) memory (
    .wr_en(outputs[21]), .sa_en(outputs[20]), .addr(outputs[18:15]), .din({16{outputs[14]}}),
    .dout(dout));

  strobe_checker monitor (.strobe(outputs[0]), .dout(dout), .expected({16{outputs[1]}}));

  logic finished = 0;
  int model_errors;
  initial begin
    wait (outputs[2]);
    model_errors = outputs[13:3];
    finished = 1;
  end
endmodule

module burst_test;
  logic clk = 0, rst_n = 0;
  logic [25:0] outputs;
  logic dout = 0, row0 = 0;

  always #500 clk = ~clk;
  initial #2700 rst_n = 1;

  rumzo_burst_cosim dut (.inputs({clk, rst_n, 9'b000001000, dout}), .outputs(outputs));

  // row 0 holds what was written; the victims hold zeros
  always @(posedge outputs[21]) #300 if (outputs[18]) row0 = outputs[16];
  always @(posedge outputs[20]) #600 dout = outputs[18] ? row0 : 1'b0;

  // the hold_burst strobe comes half a cycle after the expected level
  strobe_checker #(.Width(1), .SteadyPs(400)) monitor (.strobe(outputs[0]), .dout(dout), .expected(outputs[1]));

  logic finished = 0;
  int model_errors;
  initial begin
    wait (outputs[2]);
    model_errors = outputs[6:5];
    finished = 1;
  end
endmodule

module read_test #(parameter int StuckWord = -1);
  logic clk = 0, rst_n = 0;
  logic [18:0] outputs;
  logic [15:0] dout, din, expected;
  logic req, we, ready, ready_late, acc, wl_en, rl_en, bl_float, wr_en, sa_en, keep;
  logic [3:0] addr;

  always #500 clk = ~clk;
  initial #2700 rst_n = 1;

  // Requester outputs reach the sequencer 200 ps after the edge, and READY returns 700 ps
  // after it, as on kit cells at ss
  assign #200 req = outputs[18];
  assign #200 we = outputs[17];
  assign #200 addr = outputs[16:13];
  for (genvar b = 0; b < 16; b++) assign #200 din[b] = outputs[11 + b % 2];
  assign #700 ready_late = ready;

  rumzo_sequencer sequencer (
    .clk, .rst_n, .req, .we, .t_dis(2'd0), .t_cut(2'd0), .t_wl(3'd2), .t_sns(2'd0),
    .ready, .acc, .wl_en, .rl_en, .bl_float, .wr_en, .sa_en, .keep);

  rumzo_read_cosim dut (.inputs({clk, rst_n, ready_late, dout}), .outputs(outputs));

  memory_model #(.StuckWord(StuckWord), .StuckBit(5)) memory (
    .wr_en, .sa_en, .addr, .din, .dout);

  for (genvar b = 0; b < 16; b++) assign expected[b] = outputs[9 + b % 2];

  strobe_checker monitor (.strobe(outputs[8]), .dout(dout), .expected(expected));

  // READY cycles before each request is taken, from the sequencer's own READY
  int high_edges = 0, second_cycle = 0, other_cycle = 0;

  always @(posedge clk) begin
    if (ready) begin
      high_edges++;
    end else if (high_edges > 0) begin
      if (high_edges == 2) second_cycle++;
      else other_cycle++;
      high_edges = 0;
    end
  end

  logic finished = 0;
  int model_errors;
  initial begin
    wait (outputs[0]);
    model_errors = outputs[7:1];
    finished = 1;
  end
endmodule

module reset_test;
  logic clk = 0, rst_n = 0;
  logic [23:0] outputs;
  logic ready, acc, wl_en, rl_en, bl_float, wr_en, sa_en, keep;

  always #500 clk = ~clk;
  initial #2700 rst_n = 1;

  rumzo_sequencer sequencer (
    .clk, .rst_n(outputs[23]), .req(outputs[22]), .we(outputs[21]), .t_dis(2'd0), .t_cut(2'd0),
    .t_wl(3'd2), .t_sns(2'd0), .ready, .acc, .wl_en, .rl_en, .bl_float, .wr_en, .sa_en, .keep);

  rumzo_reset_cosim dut (.inputs({clk, rst_n, ready}), .outputs(outputs));

  int cuts = 0, requests = 0;
  always @(negedge outputs[23]) if (rst_n && wl_en) cuts++;
  always @(posedge outputs[22]) requests++;

  logic finished = 0;
  initial begin
    wait (outputs[0]);
    finished = 1;
  end
endmodule

module requester_test;
  macro_test macro_good ();
  macro_test #(.StuckWord(3)) macro_stuck ();
  march_test march_good ();
  march_test #(.StuckWord(3)) march_stuck ();
  burst_test burst ();
  read_test read_good ();
  read_test #(.StuckWord(15)) read_stuck ();
  reset_test reset ();

  int passed = 0, failed = 0;

  task automatic check(input string name, input bit condition);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAILED: %s", name);
    end
  endtask

  initial begin
    fork
      wait (macro_good.finished && macro_stuck.finished && march_good.finished
            && march_stuck.finished && burst.finished && read_good.finished
            && read_stuck.finished && reset.finished);
      #5000000;
    join_any

    check("macro finishes", macro_good.finished);
    check("macro: 32 strobes", macro_good.monitor.strobes == 32);
    check("macro: no wrong bit", macro_good.monitor.wrong == 0 && macro_good.model_errors == 0);
    check("macro: levels steady at each strobe", macro_good.monitor.late == 0);
    // the checkerboard stores a one in bit 5 of word 3 once, in its inverse
    check("macro: the stuck cell reads wrong once", macro_stuck.monitor.wrong == 1);
    check("macro: the requester counts it too", macro_stuck.model_errors == 1);

    check("March finishes", march_good.finished);
    check("March: 80 strobes", march_good.monitor.strobes == 80);
    check("March: no wrong bit", march_good.monitor.wrong == 0 && march_good.model_errors == 0);
    check("March: levels steady at each strobe", march_good.monitor.late == 0);
    // r1 in elements 2 and 4
    check("March: the stuck cell reads wrong twice", march_stuck.monitor.wrong == 2);
    check("March: the requester counts it too", march_stuck.model_errors == 2);

    check("hold_burst finishes", burst.finished);
    check("hold_burst: 2 strobes", burst.monitor.strobes == 2);
    check("hold_burst: no wrong bit", burst.monitor.wrong == 0 && burst.model_errors == 0);
    check("hold_burst: levels steady at each strobe", burst.monitor.late == 0);

    check("read finishes", read_good.finished);
    check("read: 2 strobes", read_good.monitor.strobes == 2);
    check("read: no wrong bit", read_good.monitor.wrong == 0 && read_good.model_errors == 0);
    check("read: levels steady at each strobe", read_good.monitor.late == 0);
    check("read: every request taken in READY's second cycle",
          read_good.second_cycle == 4 && read_good.other_cycle == 0);
    check("read: the inverse of the checkerboard written", read_good.memory.words[0] == 16'h5555
          && read_good.memory.words[15] == 16'haaaa);
    // 0xAAAA, written to word 15, has a one in bit 5
    check("read: the stuck cell reads wrong once", read_stuck.monitor.wrong == 1);
    check("read: the requester counts it too", read_stuck.model_errors == 1);

    check("reset finishes", reset.finished);
    check("reset: three requests", reset.requests == 3);
    check("reset: RST_N cut twice while WL_EN is high", reset.cuts == 2);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end
endmodule
