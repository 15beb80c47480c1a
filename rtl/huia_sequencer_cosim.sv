// ==============================================================================
// huia_sequencer_cosim.sv  vector wrapper of the sequencer for d_cosim
// ==============================================================================

`timescale 1ns / 1ps

module huia_sequencer_cosim (
    input  logic [0:1] inputs,
    output logic [0:3] phases
);

    // Ascending ranges, because d_cosim fills a vector from its leftmost bit
    huia_sequencer sequencer (
        .clk     (inputs[0]),
        .en      (inputs[1]),
        .phase_a (phases[0]),
        .phase_b (phases[1]),
        .phase_c (phases[2]),
        .phase_d (phases[3])
    );

endmodule
