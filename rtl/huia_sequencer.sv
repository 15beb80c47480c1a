// ==============================================================================
// huia_sequencer.sv  four-phase pump sequencer, Gray-coded
// ==============================================================================

`timescale 1ns / 1ps

module huia_sequencer (
    input  logic clk,
    input  logic en,
    output logic phase_a,
    output logic phase_b,
    output logic phase_c,
    output logic phase_d
);

    // Gray-coded states
    localparam logic [1:0] T1 = 2'b00;
    localparam logic [1:0] T2 = 2'b01;
    localparam logic [1:0] T3 = 2'b11;
    localparam logic [1:0] T4 = 2'b10;

    logic [1:0] enable_sync;
    logic [1:0] state;
    logic [1:0] state_next;
    logic       running;

    // enable synchroniser
    // en clears it at once and leaves it two edges after rising, so the
    // first state after enable is a whole T1.
    always_ff @(posedge clk or negedge en) begin
        if (!en) enable_sync <= 2'b00;
        else     enable_sync <= {enable_sync[0], 1'b1};
    end

    assign running = enable_sync[1];

    always_comb begin
        case (state)
            T1:      state_next = T2;
            T2:      state_next = T3;
            T3:      state_next = T4;
            default: state_next = T1;
        endcase
    end

    // state and registered phases
    // Idle parks in T4 with every phase low, so the next edge enters T1.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            state   <= T4;
            phase_a <= 1'b0;
            phase_b <= 1'b0;
            phase_c <= 1'b0;
            phase_d <= 1'b0;
        end else if (!running) begin
            state   <= T4;
            phase_a <= 1'b0;
            phase_b <= 1'b0;
            phase_c <= 1'b0;
            phase_d <= 1'b0;
        end else begin
            state   <= state_next;
            phase_a <= (state_next == T1) || (state_next == T3);
            phase_b <= (state_next == T2) || (state_next == T4);
            phase_c <= (state_next == T2);
            phase_d <= (state_next == T4);
        end
    end

endmodule
