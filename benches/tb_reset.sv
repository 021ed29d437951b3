// ============================================================================
// tb_reset.sv   unknown outputs of the phase logic around reset
// ============================================================================

`timescale 1ns/1ps

module tb_reset;

  localparam real HalfClock  = 625.0;
  localparam real Period     = 8.0 * HalfClock;
  localparam real ResetDelay = 50.0;
  localparam int  Cases      = 4;

  // Case 0: clock running throughout
  // Case 1: clock stopped low through reset and release, started later
  // Case 2: as case 1 with the clock stopped high
  // Case 3: clock stopped after chopping, reset asserted and released without it
  logic [Cases-1:0] clk;
  logic [Cases-1:0] rst_n;
  logic [Cases-1:0] running;
  wire  [4:0]       outputs [Cases];
  bit   [Cases-1:0] armed = '0;

  int checks = 0;
  int unknown = 0;
  int done = 0;

  for (genvar index = 0; index < Cases; index++) begin : g_case
    cabvor_phase dut (.CLK(clk[index]), .RST_N(rst_n[index]),
                      .PH1(outputs[index][4]), .PH2(outputs[index][3]),
                      .S1(outputs[index][2]), .S2(outputs[index][1]), .SH(outputs[index][0]));

    initial begin
      string sdf;
      if (!$value$plusargs("sdf=%s", sdf))
        $fatal(1, "tb_reset: +sdf=PATH is missing");
      $sdf_annotate(sdf, dut);
    end

    always #(HalfClock) if (running[index]) clk[index] = ~clk[index];

    // Any change to X or Z once reset has acted
    always @(outputs[index])
      if (armed[index])
        for (int bit_index = 0; bit_index < 5; bit_index++)
          if (outputs[index][bit_index] !== 1'b0 && outputs[index][bit_index] !== 1'b1) begin
            unknown++;
            $display("UNKNOWN case %0d output %s = %b at %0.3f ns", index,
                     output_name(bit_index), outputs[index][bit_index], $realtime);
          end
  end

  function automatic string output_name(int bit_index);
    case (bit_index)
      4:       return "PH1";
      3:       return "PH2";
      2:       return "S1";
      1:       return "S2";
      default: return "SH";
    endcase
  endfunction

  task automatic check_known(int index, string label);
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      checks++;
      if (outputs[index][bit_index] !== 1'b0 && outputs[index][bit_index] !== 1'b1) begin
        unknown++;
        $display("UNKNOWN case %0d %s: %s = %b at %0.3f ns", index, label,
                 output_name(bit_index), outputs[index][bit_index], $realtime);
      end
    end
  endtask

  // Mid-slot checks over the given number of chop periods
  task automatic check_periods(int index, int periods, string label);
    repeat (8 * periods) begin
      #(HalfClock);
      check_known(index, label);
    end
  endtask

  task automatic assert_reset(int index, string label);
    rst_n[index] = 1'b0;
    #(ResetDelay);
    armed[index] = 1'b1;
    check_known(index, {label, ", reset asserted"});
    #(4.0 * HalfClock);
    check_known(index, {label, ", reset held"});
  endtask

  task automatic release_reset(int index, string label);
    rst_n[index] = 1'b1;
    #(ResetDelay);
    check_known(index, {label, ", reset released"});
  endtask

  // --------------------------------------------------------------------------
  // Sequences
  // --------------------------------------------------------------------------
  // Every register starts unknown and RST_N starts unknown
  initial begin
    clk     = '0;
    rst_n   = 'x;
    running = 4'b1001;
  end

  initial begin : case_running
    #(1000.0);
    assert_reset(0, "clock running");
    @(negedge clk[0]);
    #(HalfClock / 2.0);
    release_reset(0, "clock running");
    check_periods(0, 4, "clock running, chopping");
    done++;
  end

  for (genvar index = 1; index <= 2; index++) begin : g_stopped
    initial begin
      string label;
      if (index == 1) label = "clock stopped low";
      else            label = "clock stopped high";
      clk[index] = index == 2;
      #(1000.0);
      assert_reset(index, label);
      #(2.0 * Period);
      check_known(index, {label, ", reset held"});
      release_reset(index, label);
      #(2.0 * Period);
      check_known(index, {label, ", released"});
      running[index] = 1'b1;
      check_periods(index, 4, {label, ", clock started"});
      done++;
    end
  end

  initial begin : case_stopped_after
    #(1000.0);
    assert_reset(3, "clock stopped after chopping");
    @(negedge clk[3]);
    #(HalfClock / 2.0);
    release_reset(3, "clock stopped after chopping");
    check_periods(3, 3, "chopping before the clock stops");
    @(negedge clk[3]);
    running[3] = 1'b0;
    #(Period);
    check_known(3, "clock stopped");
    assert_reset(3, "clock stopped after chopping");
    #(Period);
    release_reset(3, "clock stopped after chopping");
    #(Period);
    check_known(3, "clock stopped, released");
    running[3] = 1'b1;
    check_periods(3, 4, "clock restarted");
    done++;
  end

  initial begin
    #(14.0 * Period);
    if (done != Cases)
      $fatal(1, "tb_reset: %0d of %0d cases ended", done, Cases);
    $display("checks = %0d unknown_outputs = %0d", checks, unknown);
    $finish;
  end

endmodule
