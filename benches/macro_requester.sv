// Bench requester for the macro: checkerboard and its inverse, written and read
// back on all 16 words through the READY handshake. It counts every DOUT bit
// that differs from the pattern, and every bit it has checked, so a run that
// stops early reports the unchecked bits as errors.
module rumzo_requester #(
  parameter int Accesses = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ready,
  input  logic [15:0] dout,
  output logic        req,
  output logic        we,
  output logic [3:0]  addr,
  output logic [15:0] din,
  output logic [9:0]  errors,
  output logic [9:0]  checked,
  output logic        done
);

  typedef enum logic [1:0] {Start, Issued, Busy, Finished} state_t;

  state_t      state;
  logic [6:0]  step;

  // steps 0-15 write, 16-31 read, 32-47 write inverse, 48-63 read inverse
  function automatic logic [15:0] pattern(input logic [6:0] s);
    logic [15:0] word;
    for (int b = 0; b < 16; b++) word[b] = s[0] ^ b[0];
    return s[5] ? ~word : word;
  endfunction

  function automatic logic is_write(input logic [6:0] s);
    return !s[4];
  endfunction

  // The requester works on the falling edge, so the next request is in place half a cycle
  // after READY rises, as from a controller that holds it ready. On the rising edge every
  // access waited two idle cycles, a fifth of the macro's simulation time.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= Start;
      step    <= '0;
      req     <= 1'b0;
      we      <= 1'b0;
      addr    <= '0;
      din     <= '0;
      errors  <= '0;
      checked <= '0;
      done    <= 1'b0;
    end else begin
      case (state)
        Start: if (ready) begin
          we    <= is_write(step);
          addr  <= step[3:0];
          din   <= pattern(step);
          req   <= 1'b1;
          state <= Issued;
        end

        Issued: if (!ready) begin
          req   <= 1'b0;
          state <= Busy;
        end

        Busy: if (ready) begin
          if (!is_write(step)) begin
            errors  <= errors + 10'($countones(dout ^ pattern(step)));
            checked <= checked + 10'd16;
          end
          if (step == Accesses - 1) begin
            state <= Finished;
            done  <= 1'b1;
          end else begin
            step  <= step + 7'd1;
            we    <= is_write(step + 7'd1);
            addr  <= 4'(step + 7'd1);
            din   <= pattern(step + 7'd1);
            req   <= 1'b1;
            state <= Issued;
          end
        end

        default: ;
      endcase
    end
  end

endmodule

// d_cosim top of the macro benches: the sequencer and the requester in one
// library, because a second d_cosim instance in the same ngspice run crashes it.
// vlnggen's shim shifts an int, so neither vector may pass 32 bits: a checkerboard
// needs only two DIN lines (even and odd bits), and DONE rises only once every
// bit has been checked. The first node of each bracket is the top bit.
//
// | bits  | inputs                    | outputs                                     |
// |-------|---------------------------|---------------------------------------------|
// | 26    | clk                       |                                             |
// | 25    | rst_n                     |                                             |
// | 24:16 | t_dis, t_cut, t_wl, t_sns | ready, acc, wl_en, rl_en, bl_float, wr_en, sa_en, keep (24:17) |
// | 15:0  | dout                      | addr (16:13), din odd and even (12:11), errors (10:1), done (0) |
module rumzo_macro_cosim #(
  parameter int Accesses = 64
) (
  input  logic [26:0] inputs,
  output logic [24:0] outputs
);

  logic        req, we, ready, done;
  logic [15:0] din;
  logic [9:0]  checked;

  rumzo_sequencer sequencer (
    .clk(inputs[26]),
    .rst_n(inputs[25]),
    .req(req),
    .we(we),
    .t_dis(inputs[24:23]),
    .t_cut(inputs[22:21]),
    .t_wl(inputs[20:18]),
    .t_sns(inputs[17:16]),
    .ready(ready),
    .acc(outputs[23]),
    .wl_en(outputs[22]),
    .rl_en(outputs[21]),
    .bl_float(outputs[20]),
    .wr_en(outputs[19]),
    .sa_en(outputs[18]),
    .keep(outputs[17])
  );

  // reads are the accesses from the sixteenth on, in groups of sixteen
  localparam int Reads = (Accesses > 16 ? (Accesses > 32 ? (Accesses > 48 ? Accesses - 32 : 16) : Accesses - 16) : 0);

  rumzo_requester #(.Accesses(Accesses)) requester (
    .clk(inputs[26]),
    .rst_n(inputs[25]),
    .ready(ready),
    .dout(inputs[15:0]),
    .req(req),
    .we(we),
    .addr(outputs[16:13]),
    .din(din),
    .errors(outputs[10:1]),
    .checked(checked),
    .done(done)
  );

  assign outputs[24] = ready;
  assign outputs[12:11] = din[1:0];
  assign outputs[0] = done && checked == 10'(16 * Reads);

endmodule
