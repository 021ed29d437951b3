// ============================================================================
// cabvor_model.sv   real-number model of the cabvor reference
// ============================================================================
`timescale 1ns / 1ps

module cabvor_model (
  input  logic       PH1, PH2, S1, S2, SH,
  input  logic [5:0] TRIM,
  output real        VRAW,   // level of the present chop state
  output real        VREF,   // filter output
  output real        VAVG    // averaged VREF: mean of the two static-state levels at TRIM
);

  // --------------------------------------------------------------------------
  // Fitted parameters
  // --------------------------------------------------------------------------
  string path;
  real   temp_c, supply;
  real   dtm [0:5][0:3];
  real   dtm_lmin, dtm_lmax, dtm_dv;
  localparam int SWA = 0, SWF = 1;
  localparam int R2A = 0, R2B = 1, R3 = 2;
  real   sw  [0:1][0:6];
  real   res [0:2][0:5];
  real   r1_code0, r1_tc1, r1_tc2, r1_supply, r1_state2, corner_vdd;
  real   r1_step [0:5];
  real   mir_ratio_a, mir_ratio_raw, mir_drain_ref;
  real   mir_d [1:4];
  real   mir_h [0:3];
  real   ota_vos1, ota_vos2, ota_gain, ota_cm, ota_vg_ref, ota_vb_ref;
  real   ota_ia1, ota_ia2, ota_ib1, ota_ib2, start_ib;
  real   flt_k, flt_alpha, flt_track_ns;
  bit    loaded = 0;

  function automatic real param(input string name);
    integer fd, count;
    string  key;
    real    value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cabvor_model: cannot open parameter file '%s'", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", key, value);
      if (count == 2 && key == name) begin
        $fclose(fd);
        return value;
      end
    end
    $fclose(fd);
    $fatal(1, "cabvor_model: no parameter '%s' in '%s'", name, path);
    return 0.0;
  endfunction

  task automatic load_resistor(input int which, input string name);
    res[which][0] = param({name, "_r0"});
    res[which][1] = param({name, "_tc1"});
    res[which][2] = param({name, "_tc2"});
    res[which][3] = param({name, "_leak0"});
    res[which][4] = param({name, "_leak1"});
    res[which][5] = param({name, "_leak2"});
  endtask

  task automatic load_switch(input int which, input string name);
    sw[which][0] = param({name, "_beta0"});
    sw[which][1] = param({name, "_beta1"});
    sw[which][2] = param({name, "_body"});
    sw[which][3] = param({name, "_vt0"});
    sw[which][4] = param({name, "_vt1"});
    sw[which][5] = param({name, "_power0"});
    sw[which][6] = param({name, "_power1"});
  endtask

  task automatic load_params;
    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "cabvor_model: no +model_params=PATH");

    for (int j = 0; j <= 5; j++)
      for (int k = 0; k <= 3; k++)
        dtm[j][k] = param($sformatf("dtm_c%0d%0d", j, k));
    dtm_lmin = param("dtm_lmin");
    dtm_lmax = param("dtm_lmax");
    dtm_dv   = param("dtm_dv");

    load_switch(SWA, "swa");
    load_switch(SWF, "swf");
    load_resistor(R2A, "r2a");
    load_resistor(R2B, "r2b");
    load_resistor(R3, "r3");

    r1_code0  = param("r1_code0");
    for (int k = 0; k < 6; k++) r1_step[k] = param($sformatf("r1_step%0d", k));
    r1_tc1    = param("r1_tc1");
    r1_tc2    = param("r1_tc2");
    r1_supply = param("r1_supply");
    r1_state2 = param("r1_state2");

    mir_ratio_a   = param("mir_ratio_a");
    mir_ratio_raw = param("mir_ratio_raw");
    mir_drain_ref = param("mir_drain_ref");
    for (int k = 1; k <= 4; k++) mir_d[k] = param($sformatf("mir_d%0d", k));
    for (int k = 0; k <= 3; k++) mir_h[k] = param($sformatf("mir_h%0d", k));

    ota_vos1   = param("ota_vos1");
    ota_vos2   = param("ota_vos2");
    ota_gain   = param("ota_gain");
    ota_cm     = param("ota_cm");
    ota_vg_ref = param("ota_vg_ref");
    ota_vb_ref = param("ota_vb_ref");
    ota_ia1    = param("ota_ia1");
    ota_ia2    = param("ota_ia2");
    ota_ib1    = param("ota_ib1");
    ota_ib2    = param("ota_ib2");
    start_ib   = param("start_ib");

    flt_k        = param("flt_k");
    flt_alpha    = param("flt_alpha");
    flt_track_ns = param("flt_track_ns");

    // The corner of the fit, unless a record sweeps temperature or supply
    corner_vdd = param("corner_vdd");
    if (!$value$plusargs("model_temp=%f", temp_c)) temp_c = param("corner_temp");
    if (!$value$plusargs("model_vdd=%f", supply)) supply = corner_vdd;
  endtask

  // --------------------------------------------------------------------------
  // Block equations
  // --------------------------------------------------------------------------
  function automatic real scaled(input real t);
    return (t - 27.0) / 100.0;
  endfunction

  // DTMOST anode voltage, polynomial in ln(I / 1 uA), straight outside the fit
  function automatic real dtmost_voltage(input real current);
    real ell, bound, t, value, slope, c;
    ell  = $ln(current / 1.0e-6);
    bound = (ell < dtm_lmin) ? dtm_lmin : ((ell > dtm_lmax) ? dtm_lmax : ell);
    t     = scaled(temp_c);
    value = 0.0;
    slope = 0.0;
    for (int j = 0; j <= 5; j++)
      for (int k = 0; k <= 3; k++) begin
        c = dtm[j][k] * (t ** k);
        value += c * (bound ** j);
        if (j > 0) slope += j * c * (bound ** (j - 1));
      end
    return value + slope * (ell - bound);
  endfunction

  function automatic real resistance(input int which);
    real t;
    t = scaled(temp_c);
    return res[which][0] * (1.0 + res[which][1] * t + res[which][2] * t * t);
  endfunction

  function automatic real leak(input int which);
    real t;
    t = scaled(temp_c);
    return res[which][3] + res[which][4] * t + res[which][5] * t * t;
  endfunction

  // Triode switch: conductance beta(T) * overdrive ** power(T)
  function automatic real switch_resistance(input int which, input real source);
    real t, overdrive;
    t = scaled(temp_c);
    overdrive = supply - (1.0 + sw[which][2]) * source - sw[which][3] - sw[which][4] * t;
    if (overdrive < 1.0e-3) overdrive = 1.0e-3;
    return 1.0 / ((sw[which][0] + sw[which][1] * t) * (overdrive ** (sw[which][5] + sw[which][6] * t)));
  endfunction

  function automatic real r1_resistance(input int code, input int state);
    real base, t;
    base = r1_code0;
    for (int k = 0; k < 6; k++)
      if (code[k]) base -= r1_step[k];
    t = scaled(temp_c);
    return base * (1.0 + r1_tc1 * t + r1_tc2 * t * t) * (1.0 + r1_supply * (supply - corner_vdd))
           + ((state == 2) ? r1_state2 : 0.0);
  endfunction

  // Unit-current change with drain voltage, at ln(I_unit / 0.5 uA)
  function automatic real drain_factor(input real drain, input real ell);
    real x;
    x = drain - mir_drain_ref;
    return $exp((mir_d[1] + mir_d[2] * ell) * x + (mir_d[3] + mir_d[4] * ell) * x * x);
  endfunction

  // --------------------------------------------------------------------------
  // Banba loop in one static chop state
  // --------------------------------------------------------------------------
  // For a foot current I_Y, node B is the foot anode plus the drop on R1 and
  // the foot switch, the mirror copies I_B into branch A, and the amplifier
  // sets node A from node B with its offset. The amplifier and start-up
  // inputs put their own small currents into nodes A and B. The residual is the branch A
  // DTMOST voltage less its anode, which falls through zero once. Node B,
  // I_B and the unit-current log are left in node_b, current_b and ell.
  real node_b, current_b, ell;

  function automatic real branch_residual(input real foot_current, input int code, input int state);
    real anode_f, gate, offset, node_a, current_a, current_x, anode;
    anode_f   = dtmost_voltage(foot_current) + ((state == 1) ? dtm_dv : 0.0);
    node_b    = anode_f + (r1_resistance(code, state) + switch_resistance(SWF, anode_f)) * foot_current;
    current_b = node_b / resistance(R2B) - leak(R2B) + foot_current
                - ((state == 1) ? ota_ib1 : ota_ib2) - start_ib;
    ell       = $ln(current_b / 2.0 / drain_factor(node_b, 0.0) / 0.5e-6);
    gate      = supply - (mir_h[0] + mir_h[1] * ell + mir_h[2] * ell * ell + mir_h[3] * ell * ell * ell);
    offset    = ((state == 1) ? ota_vos1 : ota_vos2) + (gate - ota_vg_ref) / ota_gain
                + ota_cm * (node_b - ota_vb_ref);
    node_a    = node_b - offset;
    current_a = mir_ratio_a * current_b * drain_factor(node_a, ell) / drain_factor(node_b, ell);
    current_x = current_a + ((state == 1) ? ota_ia1 : ota_ia2) - node_a / resistance(R2A) + leak(R2A);
    if (current_x <= 1.0e-12) return -1.0;
    anode = node_a;
    repeat (3) anode = node_a - switch_resistance(SWA, anode) * current_x;
    return dtmost_voltage(current_x) + ((state == 2) ? dtm_dv : 0.0) - anode;
  endfunction

  function automatic real static_level(input int code, input int state);
    real low, high, middle, level, current_raw;
    // first crossing upwards, the loop's operating point
    low = $ln(0.02e-6);
    if (branch_residual($exp(low), code, state) <= 0.0)
      $fatal(1, "cabvor_model: no operating point in state %0d at code %0d", state, code);
    high = low;
    do begin
      low  = high;
      high = low + 0.2;
      if (high > $ln(3.0e-6))
        $fatal(1, "cabvor_model: no operating point in state %0d at code %0d", state, code);
    end while (branch_residual($exp(high), code, state) > 0.0);
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (branch_residual($exp(middle), code, state) > 0.0) low = middle;
      else high = middle;
    end
    void'(branch_residual($exp(0.5 * (low + high)), code, state));

    // R3 branch, its copy moving with its own drain voltage
    level = 0.5;
    repeat (6) begin
      current_raw = mir_ratio_raw * current_b * drain_factor(level, ell) / drain_factor(node_b, ell);
      level = resistance(R3) * (current_raw + leak(R3));
    end
    return level;
  endfunction

  // --------------------------------------------------------------------------
  // Chop states
  // --------------------------------------------------------------------------
  real level1 = 0.0, level2 = 0.0;

  task automatic update_levels;
    if ($isunknown(TRIM)) return;
    level1 = static_level(int'(TRIM), 1);
    level2 = static_level(int'(TRIM), 2);
    VAVG   = 0.5 * (level1 + level2);
  endtask

  initial begin
    VRAW = 0.0;
    VREF = 0.0;
    VAVG = 0.0;
    load_params();
    loaded = 1;
    update_levels();
  end

  always @(TRIM) if (loaded) update_levels();

  // The gap with both phases low keeps the last level.
  /* verilator lint_off LATCH */
  always @(PH1, PH2, level1, level2) begin
    if (PH1 === 1'b1 && PH2 !== 1'b1) VRAW = level1;
    else if (PH2 === 1'b1 && PH1 !== 1'b1) VRAW = level2;
  end

  // --------------------------------------------------------------------------
  // Sample-and-share filter
  // --------------------------------------------------------------------------
  real     node1 = 0.0, node2 = 0.0, hold = 0.0;
  realtime rise1 = 0.0, rise2 = 0.0;

  // A pulse of another width tracks as the RC of the fitted one would.
  function automatic real fraction(input realtime width);
    return 1.0 - ((1.0 - flt_k) ** (width / flt_track_ns));
  endfunction

  always @(posedge S1) rise1 = $realtime;
  always @(posedge S2) rise2 = $realtime;

  always @(negedge S1) if (SH !== 1'b1) node1 += fraction($realtime - rise1) * (VRAW - node1);
  always @(negedge S2) if (SH !== 1'b1) node2 += fraction($realtime - rise2) * (VRAW - node2);

  always @(negedge SH) begin
    hold  = flt_alpha * hold + (1.0 - flt_alpha) * 0.5 * (node1 + node2);
    node1 = hold;
    node2 = hold;
    VREF  = hold;
  end

  // In reset S1 and SH are both high, so the output follows VRAW.
  always @(S1, SH, VRAW) begin
    if (S1 === 1'b1 && SH === 1'b1) begin
      node1 = VRAW;
      node2 = VRAW;
      hold  = VRAW;
      VREF  = VRAW;
    end
  end
  /* verilator lint_on LATCH */

endmodule
