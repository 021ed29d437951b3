// ============================================================================
// cabvor_phase.sv   chop phase and sample timing generator
// ============================================================================

module cabvor_phase (
    input  logic CLK,
    input  logic RST_N,
    output logic PH1,
    output logic PH2,
    output logic S1,
    output logic S2,
    output logic SH
);

  localparam int GapCells = 10;

  logic       run;
  logic [1:0] count;
  logic       share_open;
  logic       share_close;
  logic       sample2;

  // --------------------------------------------------------------------------
  // Slot counter
  // --------------------------------------------------------------------------
  // Slot 0 begins at the first rising CLK edge after RST_N is released, so
  // every chop period after reset is complete.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      run         <= 1'b0;
      count       <= 2'd0;
      share_close <= 1'b0;
      sample2     <= 1'b0;
    end else begin
      run         <= 1'b1;
      if (run)
        count     <= count + 2'd1;
      share_close <= share_open;
      sample2     <= run && count == 2'd2;
    end
  end

  // share_open rises at the falling edge inside count 0 (slot 1) and
  // share_close follows half a clock later, so SH = open & ~close never glitches
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N)
      share_open <= 1'b0;
    else
      share_open <= run && count == 2'd0;
  end

  // --------------------------------------------------------------------------
  // Sample and share lines
  // --------------------------------------------------------------------------
  logic s1_delay_mid;
  logic sample1_late;
  logic share_next;
  logic sample1_next;

  // S1 rises only after SH has fallen, through its own delay cells
  (* keep, dont_touch = 1 *)
  sg13g2_dlygate4sd3_1 u_s1_delay0 (.X(s1_delay_mid), .A(share_close));
  (* keep, dont_touch = 1 *)
  sg13g2_dlygate4sd3_1 u_s1_delay1 (.X(sample1_late), .A(s1_delay_mid));

  assign share_next   = (share_open & ~share_close) | ~run;
  assign sample1_next = (share_close & sample1_late) | ~run;

  (* keep, dont_touch = 1 *)
  sg13g2_buf_2 u_sh_driver (.X(SH), .A(share_next));
  (* keep, dont_touch = 1 *)
  sg13g2_buf_2 u_s1_driver (.X(S1), .A(sample1_next));
  (* keep, dont_touch = 1 *)
  sg13g2_buf_2 u_s2_driver (.X(S2), .A(sample2));

  // --------------------------------------------------------------------------
  // Non-overlapping phases
  // --------------------------------------------------------------------------
  // Each NOR waits for the other phase output, so the delay chain and the
  // driver both sit inside the break-before-make gap.
  logic                phase_n;
  logic                ph1_start;
  logic                ph2_start;
  logic [GapCells:0]   ph1_chain;
  logic [GapCells:0]   ph2_chain;

  (* keep, dont_touch = 1 *)
  sg13g2_inv_1  u_phase_inv (.Y(phase_n),   .A(count[1]));
  (* keep, dont_touch = 1 *)
  sg13g2_nor2_1 u_ph1_nor   (.Y(ph1_start), .A(count[1]), .B(PH2));
  (* keep, dont_touch = 1 *)
  sg13g2_nor2_1 u_ph2_nor   (.Y(ph2_start), .A(phase_n),  .B(PH1));

  assign ph1_chain[0] = ph1_start;
  assign ph2_chain[0] = ph2_start;

  for (genvar i = 0; i < GapCells; i++) begin : g_gap
    (* keep, dont_touch = 1 *)
    sg13g2_dlygate4sd3_1 u_ph1_delay (.X(ph1_chain[i+1]), .A(ph1_chain[i]));
    (* keep, dont_touch = 1 *)
    sg13g2_dlygate4sd3_1 u_ph2_delay (.X(ph2_chain[i+1]), .A(ph2_chain[i]));
  end

  (* keep, dont_touch = 1 *)
  sg13g2_buf_8 u_ph1_driver (.X(PH1), .A(ph1_chain[GapCells]));
  (* keep, dont_touch = 1 *)
  sg13g2_buf_8 u_ph2_driver (.X(PH2), .A(ph2_chain[GapCells]));

endmodule
