// Rumzo access sequencer. An accepted request runs through three timed
// groups (DIS and CUT, then WL, then SNS with FIRE or the HOLD cycle of a
// write) and returns to the idle group, where the REST cycles and the KEEP
// tail are counted. A registered flag marks the last cycle of each group, and
// a three-bit LFSR counts, so no flop waits on a zero detect or a carry.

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

  // Gray-coded groups, so every step flips one bit
  localparam logic [1:0] IDLE  = 2'b00;
  localparam logic [1:0] SETUP = 2'b01;
  localparam logic [1:0] WORD  = 2'b11;
  localparam logic [1:0] SENSE = 2'b10;

  (* fsm_encoding = "none" *) logic [1:0] group;
  logic last;
  logic [2:0] count;

  // Static loads, kept apart so that synthesis times the state logic alone
  logic [2:0] setup_load, word_load, sense_load, idle_load;
  logic word_last, sense_last, idle_last;

  rumzo_sequencer_loads loads (
    .we, .t_dis, .t_cut, .t_wl, .t_sns,
    .setup_load, .word_load, .word_last, .sense_load, .sense_last,
    .idle_load, .idle_last
  );

  // Next state. Each flop holds or steps unless the flag marks the last
  // cycle of a group, and only then looks at the group, so the flag, which
  // is a flop, selects last.
  logic in_idle, in_setup, in_word, in_sense, zero;
  logic [2:0] step;
  logic [1:0] next_group;
  logic next_last, end_last;
  logic [2:0] next_count, end_count;

  assign in_idle = (group == IDLE);
  assign in_setup = (group == SETUP);
  assign in_word = (group == WORD);
  assign in_sense = (group == SENSE);
  assign zero = (count == 3'd0);
  assign step = {count[1], count[0], count[2] ~^ count[1]};

  // Flag and count after the last cycle of each group
  always_comb begin
    case (group)
      IDLE: begin
        end_last = !req;
        end_count = req ? setup_load : step;
      end
      SETUP: begin
        end_last = word_last;
        end_count = word_load;
      end
      WORD: begin
        end_last = sense_last;
        end_count = sense_load;
      end
      default: begin
        end_last = idle_last;
        end_count = idle_load;
      end
    endcase
  end

  // Gray steps: IDLE to SETUP on a request, then on each last cycle
  assign next_group[1] = last ? group[0] : group[1];
  assign next_group[0] = last ? (!group[1] && (group[0] || req)) : group[0];
  assign next_last = last ? end_last : zero;
  assign next_count = last ? end_count : step;

  // Clock gate
  logic clock_enable, gated_clk;

  assign clock_enable = req | keep;

`ifdef RUMZO_CELLS
  sg13g2_lgcp_1 clock_gate (.CLK(clk), .GATE(clock_enable), .GCLK(gated_clk));
`else
  // Behavioural model of sg13g2_lgcp_1, replaced by the cell in synthesis
  logic enable_latch;

  always_latch begin
    if (!clk) enable_latch = clock_enable;
  end

  assign gated_clk = clk & enable_latch;
`endif

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      group <= IDLE;
      last <= 1'b1;
      count <= 3'd0;
    end else begin
      group <= next_group;
      last <= next_last;
      count <= next_count;
    end
  end

  // Outputs. CUT takes the last t_cut + 1 cycles of SETUP, the flag cycle
  // and the t_cut counts just ahead of zero (000, 100, 010).
  logic cut_window;

  assign cut_window = last || ((t_cut != 2'd0) && zero)
      || (t_cut[1] && (count == 3'b100)) || ((t_cut == 2'd3) && (count == 3'b010));

  assign ready = in_idle && last;
  assign acc = group[1];
  assign wl_en = in_word;
  assign rl_en = (in_setup && cut_window) || (in_word && !(we && last))
      || (in_sense && !we && !last);
  assign bl_float = acc && !we;
  assign wr_en = acc && we;
  assign sa_en = in_sense && !we && last;
  assign keep = !(in_idle && last && zero);

endmodule

// Group lengths from the static T pins, for a read or a write. In the idle
// group REST runs while the flag is low, and the count then goes on through
// the KEEP tail with READY high. The tail is the six steps from 001 back to
// 000, so TAIL cannot be changed alone.
module rumzo_sequencer_lengths (
  input  logic       we,
  input  logic [1:0] t_dis,
  input  logic [1:0] t_cut,
  input  logic [2:0] t_wl,
  input  logic [1:0] t_sns,
  output logic [2:0] setup_load,
  output logic [2:0] word_load,
  output logic       word_last,
  output logic [2:0] sense_load,
  output logic       sense_last,
  output logic [2:0] idle_load,
  output logic       idle_last
);

  // Counter state k steps ahead of zero in the count sequence
  // 000 001 011 110 101 010 100
  function automatic logic [2:0] ahead(input int k);
    case (k)
      0: return 3'b000;
      1: return 3'b100;
      2: return 3'b010;
      3: return 3'b101;
      4: return 3'b110;
      5: return 3'b011;
      default: return 3'b001;
    endcase
  endfunction

  localparam int TAIL = 6;

  int setup_cycles, word_cycles, sense_cycles, rest_cycles;

  always_comb begin
    setup_cycles = int'(t_dis) + int'(t_cut) + 2;
    word_cycles = int'(t_wl) + 1;
    if (we && word_cycles < 2) word_cycles = 2;
    sense_cycles = we ? 1 : int'(t_sns) + 2;

    // Idle share of 3/7: 4 (setup + rest + 1) >= 3 (word + sense)
    rest_cycles = (3 * (word_cycles + sense_cycles) + 3) / 4 - setup_cycles - 1;
    if (rest_cycles < 0) rest_cycles = 0;

    setup_load = ahead(setup_cycles - 2);
    word_last = (word_cycles == 1);
    word_load = ahead(word_cycles - 2);
    sense_last = (sense_cycles == 1);
    sense_load = ahead(sense_cycles - 2);
    idle_last = (rest_cycles == 0);
    idle_load = idle_last ? ahead(TAIL) : ahead(rest_cycles - 1);
  end

endmodule

// Loads of a read and of a write, chosen by WE. WE is held from REQ until
// READY and is first used two edges after the request is taken, so the mux
// is timed as a two-cycle path.
(* keep_hierarchy *)
module rumzo_sequencer_loads (
  input  logic       we,
  input  logic [1:0] t_dis,
  input  logic [1:0] t_cut,
  input  logic [2:0] t_wl,
  input  logic [1:0] t_sns,
  output logic [2:0] setup_load,
  output logic [2:0] word_load,
  output logic       word_last,
  output logic [2:0] sense_load,
  output logic       sense_last,
  output logic [2:0] idle_load,
  output logic       idle_last
);

  logic [2:0] read_word, read_sense, read_idle;
  logic [2:0] write_word, write_sense, write_idle;
  logic read_word_last, read_sense_last, read_idle_last;
  logic write_word_last, write_sense_last, write_idle_last;

  rumzo_sequencer_lengths read_lengths (
    .we(1'b0), .t_dis, .t_cut, .t_wl, .t_sns,
    .setup_load, .word_load(read_word), .word_last(read_word_last),
    .sense_load(read_sense), .sense_last(read_sense_last),
    .idle_load(read_idle), .idle_last(read_idle_last)
  );

  rumzo_sequencer_lengths write_lengths (
    .we(1'b1), .t_dis, .t_cut, .t_wl, .t_sns,
    .setup_load(), .word_load(write_word), .word_last(write_word_last),
    .sense_load(write_sense), .sense_last(write_sense_last),
    .idle_load(write_idle), .idle_last(write_idle_last)
  );

  assign word_load = we ? write_word : read_word;
  assign word_last = we ? write_word_last : read_word_last;
  assign sense_load = we ? write_sense : read_sense;
  assign sense_last = we ? write_sense_last : read_sense_last;
  assign idle_load = we ? write_idle : read_idle;
  assign idle_last = we ? write_idle_last : read_idle_last;

endmodule
