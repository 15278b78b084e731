// Requester of the read and reset benches, for the sequencer on kit cells
module rumzo_read_requester #(
  parameter int Script = 0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ready,
  input  logic [15:0] dout,
  output logic        req,
  output logic        we,
  output logic [3:0]  addr,
  output logic [15:0] din,
  output logic [15:0] expected,
  output logic        strobe,
  output logic [6:0]  errors,
  output logic        sequencer_rst_n,
  output logic        done
);

  typedef enum logic [2:0] {Start, Issued, Busy, Resetting, Recover, Finished} state_t;

  // The read script writes the inverse of the stored checkerboard to words 0 and 15, so every
  // written cell flips, and reads both back. DOUT toggles in every bit on the second read,
  // which the deck times. The reset script writes ones to word 12 as a reference, then reads word 5 and
  // writes ones to word 10, and cuts each of these two with RST_N.
  localparam int Accesses = (Script == 0) ? 4 : 3;
  localparam int Tail = (Script == 0) ? 1 : 6;

  // The array starts from a stored checkerboard
  function automatic logic [15:0] stored(input logic [3:0] row);
    logic [15:0] word;
    for (int b = 0; b < 16; b++) word[b] = row[0] ^ b[0];
    return word;
  endfunction

  // {we, addr, din, reset_after}. RST_N falls reset_after falling edges after the one at
  // which READY was first seen low. At the default codes 2 lands in the second of the three
  // WL cycles.
  function automatic logic [23:0] access(input int s);
    if (Script == 0) begin
      case (s)
        0: return {1'b1, 4'd0, 16'h5555, 3'd0};
        1: return {1'b1, 4'd15, 16'haaaa, 3'd0};
        2: return {1'b0, 4'd0, 16'h0000, 3'd0};
        default: return {1'b0, 4'd15, 16'h0000, 3'd0};
      endcase
    end
    if (s == 0) return {1'b1, 4'd12, 16'hffff, 3'd0};
    if (s == 1) return {1'b0, 4'd5, 16'h0000, 3'd2};
    return {1'b1, 4'd10, 16'hffff, 3'd2};
  endfunction

  // Icarus miscounts $countones of an expression, so the count is a loop
  function automatic logic [6:0] count_wrong(input logic [15:0] read, input logic [15:0] want);
    logic [6:0] total;
    total = '0;
    for (int b = 0; b < 16; b++) total = total + 7'(read[b] != want[b]);
    return total;
  endfunction

  state_t      state;
  int          step;
  logic [3:0]  cycles;
  logic [2:0]  reset_after;
  logic [15:0] memory [16];
  logic        ready_seen, ready_now;

  // The kit-cell sequencer moves READY 0.6 to 1 ns after the rising edge, across the
  // falling edge, so READY is taken on the rising edge where it has settled.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ready_seen <= 1'b0;
    else ready_seen <= ready;
  end

  // The read script runs on the rising edge and launches each request on the first edge at
  // which it sees READY high, as a controller's flops on CLK would, so the sequencer samples
  // it in READY's second cycle. REQ is held until READY is seen low. The reset script works
  // on the falling edge from the READY taken on the rising edge before, which places RST_N
  // in the middle of a WL cycle.
  logic launch_clk;

  assign launch_clk = (Script == 0) ? clk : !clk;
  assign ready_now = (Script == 0) ? ready : ready_seen;

  always_ff @(posedge launch_clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= Start;
      step            <= 0;
      cycles          <= '0;
      reset_after     <= '0;
      req             <= 1'b0;
      we              <= 1'b0;
      addr            <= '0;
      din             <= '0;
      expected        <= '0;
      strobe          <= 1'b0;
      errors          <= '0;
      sequencer_rst_n <= 1'b0;
      done            <= 1'b0;
      for (int r = 0; r < 16; r++) memory[r] <= stored(4'(r));
    end else begin
      strobe          <= 1'b0;
      sequencer_rst_n <= 1'b1;

      case (state)
        Start: if (ready_now && sequencer_rst_n) begin
          {we, addr, din, reset_after} <= access(step);
          req   <= 1'b1;
          state <= Issued;
        end

        Issued: if (!ready_now) begin
          req    <= 1'b0;
          cycles <= '0;
          state  <= Busy;
        end

        // The expected word changes a cycle after READY falls, well away from any strobe
        Busy: begin
          if (cycles != 4'hf) cycles <= cycles + 4'd1;
          if (cycles == 4'd0 && !we) expected <= memory[addr];

          if (reset_after != 3'd0 && cycles == 4'(reset_after - 3'd1)) begin
            sequencer_rst_n <= 1'b0;
            cycles          <= '0;
            state           <= Resetting;
          end else if (ready_now && cycles != 4'd0) begin
            if (we) begin
              memory[addr] <= din;
            end else begin
              errors <= errors + count_wrong(dout, memory[addr]);
              strobe <= 1'b1;
            end
            if (step == Accesses - 1) begin
              cycles <= '0;
              state  <= Finished;
            end else if (Script == 0) begin
              {we, addr, din, reset_after} <= access(step + 1);
              req   <= 1'b1;
              step  <= step + 1;
              state <= Issued;
            end else begin
              step  <= step + 1;
              state <= Start;
            end
          end
        end

        // RST_N low for two cycles
        Resetting: begin
          cycles <= cycles + 4'd1;
          if (cycles == 4'd0) begin
            sequencer_rst_n <= 1'b0;
          end else begin
            cycles <= '0;
            state  <= Recover;
          end
        end

        // The cut access leaves its own word unknown, so the model keeps no value for it
        Recover: if (ready_now) begin
          if (step == Accesses - 1) begin
            cycles <= '0;
            state  <= Finished;
          end else begin
            step  <= step + 1;
            state <= Start;
          end
        end

        Finished: begin
          if (cycles != 4'hf) cycles <= cycles + 4'd1;
          if (int'(cycles) >= Tail - 1) done <= 1'b1;
        end

        default: ;
      endcase
    end
  end

endmodule

// d_cosim top of the read bench, the requester alone. The first node of each bracket in the
// deck is the top bit. Every word of the read script is a checkerboard, so DIN and the
// expected word each go out as their odd and even bits, which keeps the output vector under
// the 32 bits that vlnggen's shim can shift.
//
// | Bits  | Input  | Output                                                  |
// |-------|--------|---------------------------------------------------------|
// | 18    | clk    |                                                         |
// | 17    | rst_n  |                                                         |
// | 16    | ready  |                                                         |
// | 15:0  | dout   |                                                         |
// | 18:13 |        | req (18), we (17), addr (16:13)                         |
// | 12:9  |        | din odd and even (12:11), expected odd and even (10:9)  |
// | 8:0   |        | strobe (8), errors (7:1), done (0)                      |
module rumzo_read_cosim (
  input  logic [18:0] inputs,
  output logic [18:0] outputs
);

  logic [15:0] din, expected;
  logic        sequencer_rst_n;

  rumzo_read_requester #(.Script(0)) requester (
    .clk(inputs[18]),
    .rst_n(inputs[17]),
    .ready(inputs[16]),
    .dout(inputs[15:0]),
    .req(outputs[18]),
    .we(outputs[17]),
    .addr(outputs[16:13]),
    .din(din),
    .expected(expected),
    .strobe(outputs[8]),
    .errors(outputs[7:1]),
    .sequencer_rst_n(sequencer_rst_n),
    .done(outputs[0])
  );

  assign outputs[12:11] = din[1:0];
  assign outputs[10:9] = expected[1:0];

endmodule

// d_cosim top of the reset bench, where the requester also drives the sequencer's RST_N
//
// | Bits  | Input  | Output                                                 |
// |-------|--------|--------------------------------------------------------|
// | 2     | clk    |                                                        |
// | 1     | rst_n  |                                                        |
// | 0     | ready  |                                                        |
// | 23:17 |        | sequencer rst_n (23), req (22), we (21), addr (20:17)  |
// | 16:0  |        | din (16:1), done (0)                                   |
module rumzo_reset_cosim (
  input  logic [2:0]  inputs,
  output logic [23:0] outputs
);

  logic [15:0] expected;
  logic        strobe;
  logic [6:0]  errors;

  rumzo_read_requester #(.Script(1)) requester (
    .clk(inputs[2]),
    .rst_n(inputs[1]),
    .ready(inputs[0]),
    .dout(16'h0000),
    .req(outputs[22]),
    .we(outputs[21]),
    .addr(outputs[20:17]),
    .din(outputs[16:1]),
    .expected(expected),
    .strobe(strobe),
    .errors(errors),
    .sequencer_rst_n(outputs[23]),
    .done(outputs[0])
  );

endmodule
