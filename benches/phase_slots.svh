// ============================================================================
// phase_slots.svh   expected phase-logic outputs in each slot
// ============================================================================
// Slots are the eight half-clock periods of a chop period, counted from the
// start of chop state 1. Each pattern is {PH1, PH2, S1, S2, SH}.

function automatic logic [4:0] slot_pattern(int slot);
  case (slot)
    0:       return 5'b10000;
    1:       return 5'b10001;
    2, 3:    return 5'b10100;
    4, 5:    return 5'b01000;
    6, 7:    return 5'b01010;
    default: return 5'bxxxxx;
  endcase
endfunction

localparam logic [4:0] ResetPattern = 5'b10101;
