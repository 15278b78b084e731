// rumzo_sequencer for d_cosim. Verilator reorders ports, so the sequencer is
// seen through one input and one output vector. d_cosim connects the first
// node of each bracket to the top bit of its vector.
//
// | bit | inputs  | outputs  |
// |-----|---------|----------|
// | 12  | clk     |          |
// | 11  | rst_n   |          |
// | 10  | req     |          |
// | 9   | we      |          |
// | 8:7 | t_dis   |          |
// | 6:5 | t_cut   |          |
// | 4:2 | t_wl    |          |
// | 1:0 | t_sns   |          |
// | 7   |         | ready    |
// | 6   |         | acc      |
// | 5   |         | wl_en    |
// | 4   |         | rl_en    |
// | 3   |         | bl_float |
// | 2   |         | wr_en    |
// | 1   |         | sa_en    |
// | 0   |         | keep     |

module rumzo_sequencer_cosim (
  input  logic [12:0] inputs,
  output logic [7:0]  outputs
);

  rumzo_sequencer sequencer (
    .clk(inputs[12]),
    .rst_n(inputs[11]),
    .req(inputs[10]),
    .we(inputs[9]),
    .t_dis(inputs[8:7]),
    .t_cut(inputs[6:5]),
    .t_wl(inputs[4:2]),
    .t_sns(inputs[1:0]),
    .ready(outputs[7]),
    .acc(outputs[6]),
    .wl_en(outputs[5]),
    .rl_en(outputs[4]),
    .bl_float(outputs[3]),
    .wr_en(outputs[2]),
    .sa_en(outputs[1]),
    .keep(outputs[0])
  );

endmodule
