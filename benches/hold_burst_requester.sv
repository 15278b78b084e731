// Bench requester of the hold_burst bench: a burst of writes and reads of a one on row 0,
// then one read of the victim rows and one of row 0, with the wrong and checked bits counted.
module rumzo_burst_requester #(
  parameter int Accesses = 200  // at most 255, the width of count
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ready,
  input  logic       dout,
  output logic       req,
  output logic       we,
  output logic       victims,
  output logic       din,
  output logic [7:0] count,
  output logic       burst_done,
  output logic [1:0] errors,
  output logic [1:0] checked,
  output logic       done
);

  localparam int Steps = Accesses + 2;

  // step is the next access to issue, current the one in flight
  logic [8:0] step;
  logic       busy, current_write, current_victims;

  // burst: even steps write the one, odd steps read it
  function automatic logic is_write(input logic [8:0] s);
    return int'(s) < Accesses && !s[0];
  endfunction

  function automatic logic on_victims(input logic [8:0] s);
    return int'(s) == Accesses;
  endfunction

  // The next request is put out as soon as READY rises, so that the sequencer takes it
  // on the first READY edge. A registered requester would add a READY cycle to every
  // access and lower the share of time with ACC high below what the sequencer allows.
  logic issue;

  assign issue   = ready && int'(step) < Steps;
  assign req     = issue;
  assign we      = issue ? is_write(step) : current_write;
  assign victims = issue ? on_victims(step) : current_victims;
  assign din     = 1'b1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step            <= '0;
      busy            <= 1'b0;
      current_write   <= 1'b0;
      current_victims <= 1'b0;
      count           <= '0;
      burst_done      <= 1'b0;
      errors          <= '0;
      checked         <= '0;
      done            <= 1'b0;
    end else if (ready) begin
      // the access in flight has ended
      if (busy) begin
        if (int'(step) <= Accesses) begin
          count <= count + 8'd1;
          if (int'(step) == Accesses) burst_done <= 1'b1;
        end else begin
          // the victims must read zero, row 0 its one
          if (dout != !current_victims) errors <= errors + 2'd1;
          checked <= checked + 2'd1;
        end
        if (int'(step) == Steps) done <= 1'b1;
      end

      if (issue) begin
        step            <= step + 9'd1;
        current_write   <= is_write(step);
        current_victims <= on_victims(step);
      end
      busy <= issue;
    end
  end

endmodule

// d_cosim top of the hold_burst bench: the sequencer and the requester in one library,
// because a second d_cosim instance in the same ngspice run crashes it. Both vectors stay
// under 32 bits for vlnggen's shim. The first node of each bracket is the top bit.
//
// | bits  | inputs                    | outputs                                          |
// |-------|---------------------------|--------------------------------------------------|
// | 11    | clk                       |                                                  |
// | 10    | rst_n                     |                                                  |
// | 9:1   | t_dis, t_cut, t_wl, t_sns |                                                  |
// | 0     | dout                      |                                                  |
// | 23:17 |                           | acc, wl_en, rl_en, bl_float, wr_en, sa_en, keep  |
// | 16:14 |                           | sel0, selv, din                                  |
// | 13:6  |                           | count of burst accesses                          |
// | 5     |                           | burst_done                                       |
// | 4:3   |                           | errors                                           |
// | 2:1   |                           | checked                                          |
// | 0     |                           | done                                             |
module rumzo_burst_cosim #(
  parameter int Accesses = 200
) (
  input  logic [11:0] inputs,
  output logic [23:0] outputs
);

  logic req, we, ready, victims;

  rumzo_sequencer sequencer (
    .clk(inputs[11]),
    .rst_n(inputs[10]),
    .req(req),
    .we(we),
    .t_dis(inputs[9:8]),
    .t_cut(inputs[7:6]),
    .t_wl(inputs[5:3]),
    .t_sns(inputs[2:1]),
    .ready(ready),
    .acc(outputs[23]),
    .wl_en(outputs[22]),
    .rl_en(outputs[21]),
    .bl_float(outputs[20]),
    .wr_en(outputs[19]),
    .sa_en(outputs[18]),
    .keep(outputs[17])
  );

  rumzo_burst_requester #(.Accesses(Accesses)) requester (
    .clk(inputs[11]),
    .rst_n(inputs[10]),
    .ready(ready),
    .dout(inputs[0]),
    .req(req),
    .we(we),
    .victims(victims),
    .din(outputs[14]),
    .count(outputs[13:6]),
    .burst_done(outputs[5]),
    .errors(outputs[4:3]),
    .checked(outputs[2:1]),
    .done(outputs[0])
  );

  // the victim rows share one word-line and one read-line driver
  assign outputs[16] = !victims;
  assign outputs[15] = victims;

endmodule
