module tileclk_decode (
  input  logic [2:0] ring,
  input  logic [1:0] pre_early,
  input  logic [1:0] pre_late,
  input  logic [4:0] cnt_early,
  input  logic [4:0] cnt_late,
  input  logic [2:0] rho_previous,
  output logic [2:0] rho,
  output logic [1:0] johnson,
  output logic [4:0] counter,
  output logic [9:0] phase
);

  // sampled codes to count steps
  // RING_TABLE holds {valid, rho} for ring code 7 down to 0, JOHNSON_TABLE
  // holds j for prescaler code 3 down to 0, and LATE_P_PHASES marks the rho
  // values whose prescaler sample is taken from late_p.
  localparam logic [31:0] RING_TABLE    = {4'h0, 4'h8, 4'hA, 4'h9, 4'hC, 4'hD, 4'hB, 4'h0};
  localparam logic [7:0]  JOHNSON_TABLE = {2'd0, 2'd1, 2'd3, 2'd2};
  localparam logic [5:0]  LATE_P_PHASES = 6'b000011;
  localparam logic [1:0]  CARRY_JOHNSON = 2'd0;

  logic [3:0] ring_entry;
  logic [1:0] prescaler;
  logic [6:0] period;

  // ring phase, holding the last one on 000 and 111
  assign ring_entry = RING_TABLE[4 * ring +: 4];
  assign rho = ring_entry[3] ? ring_entry[2:0] : rho_previous;

  // johnson state, late sample near the prescaler edge
  assign prescaler = LATE_P_PHASES[rho] ? pre_late : pre_early;
  assign johnson = JOHNSON_TABLE[2 * prescaler +: 2];

  // counter, late sample for the whole period after the q1 edge
  assign counter = (johnson == CARRY_JOHNSON) ? cnt_late : cnt_early;

  // P = 6 (4k + j) + rho, below 768 by construction
  assign period = {counter, johnson};
  assign phase = 10'd6 * {3'd0, period} + {7'd0, rho};

endmodule
