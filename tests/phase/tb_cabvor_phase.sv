// ============================================================================
// tb_cabvor_phase.sv   slot pattern and reset test of the phase logic
// ============================================================================

`timescale 1ns/10ps

module tb_cabvor_phase;

  localparam real HalfClock = 625.0;

  logic CLK = 1'b0;
  logic RST_N = 1'b0;
  wire  PH1, PH2, S1, S2, SH;

  int passed = 0;
  int failed = 0;

  cabvor_phase dut (.CLK(CLK), .RST_N(RST_N), .PH1(PH1), .PH2(PH2),
                    .S1(S1), .S2(S2), .SH(SH));

  always #(HalfClock) CLK = ~CLK;

  // --------------------------------------------------------------------------
  // Expected outputs, {PH1, PH2, S1, S2, SH}
  // --------------------------------------------------------------------------
  `include "phase_slots.svh"

  task automatic check(string label, logic [4:0] expected);
    logic [4:0] actual;
    actual = {PH1, PH2, S1, S2, SH};
    if (actual === expected) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t ns: PH1 PH2 S1 S2 SH = %b, expected %b",
               label, $time, actual, expected);
    end
  endtask

  // Release reset, then check every slot of two chop periods at mid-slot
  task automatic release_and_check(real release_delay);
    realtime start;
    #(release_delay);
    RST_N = 1'b1;
    #1;
    check("held after release", ResetPattern);
    @(posedge CLK);
    start = $realtime;
    for (int slot = 0; slot < 16; slot++) begin
      #(start + HalfClock * (slot + 0.5) - $realtime);
      check($sformatf("slot %0d", slot % 8), slot_pattern(slot % 8));
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  initial begin
    #(3.3 * HalfClock);
    check("reset", ResetPattern);
    #(2.0 * HalfClock);
    check("reset", ResetPattern);

    // release while CLK is high
    @(posedge CLK);
    release_and_check(100.0);

    // reset asserted during slot 5 acts at once
    #(3.0 * HalfClock);
    RST_N = 1'b0;
    #1;
    check("reset asserted", ResetPattern);
    #(3.0 * HalfClock);
    check("reset", ResetPattern);

    // release while CLK is low
    @(negedge CLK);
    release_and_check(100.0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || passed == 0)
      $fatal(1, "phase logic test failed");
    $finish;
  end

endmodule
