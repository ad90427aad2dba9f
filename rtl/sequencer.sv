// ============================================================================
// sequencer.sv  --  lane wake, refresh and idle control
// ============================================================================
`timescale 1ns / 1ps

module sequencer #(
    parameter int IDLE_CYCLES = 400,
    parameter int WAKE_CYCLES = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic tx_valid,
    output logic lane_reset,
    output logic refresh,
    output logic idle,
    output logic ready
);

    // ------------------------------------------------------------------------
    // States
    // ------------------------------------------------------------------------
    typedef enum logic [3:0] {
        RESET   = 4'd0,
        RELEASE = 4'd1,
        ACTIVE  = 4'd2,
        DRAIN   = 4'd3,
        PAUSE   = 4'd4,
        REFRESH = 4'd5,
        SETTLE  = 4'd6,
        IDLE    = 4'd7,
        WAKE    = 4'd8
    } state_t;

    // The quiet timer runs on past IDLE_CYCLES by the cycles of a refresh
    // sequence, so that idle can be raised at a fixed distance from the last
    // tx_valid.
    localparam int QUIET_FULL   = IDLE_CYCLES + 3 + WAKE_CYCLES;
    localparam int WAKE_BITS    = (WAKE_CYCLES > 1) ? $clog2(WAKE_CYCLES) : 1;
    localparam int REFRESH_BITS = (IDLE_CYCLES > 2) ? $clog2(IDLE_CYCLES) : 1;
    localparam int QUIET_BITS   = $clog2(QUIET_FULL + 1);

    localparam logic [REFRESH_BITS-1:0] REFRESH_LAST = REFRESH_BITS'(IDLE_CYCLES - 1);
    localparam logic [QUIET_BITS-1:0]   QUIET_LIMIT  = QUIET_BITS'(IDLE_CYCLES);
    localparam logic [QUIET_BITS-1:0]   QUIET_MAX    = QUIET_BITS'(QUIET_FULL);
    localparam logic [WAKE_BITS-1:0]    WAKE_LAST    = WAKE_BITS'(WAKE_CYCLES - 1);

    state_t                  state;
    state_t                  state_next;
    logic [1:0]              enable_sync;
    logic                    enabled;
    logic [REFRESH_BITS-1:0] refresh_timer;
    logic                    refresh_due;
    logic [QUIET_BITS-1:0]   quiet_timer;
    logic [QUIET_BITS-1:0]   quiet_next;
    logic                    quiet_timeout;
    logic                    ready_reg;
    logic [WAKE_BITS-1:0]    wake_timer;
    logic                    wake_done;

    // ------------------------------------------------------------------------
    // Enable synchroniser
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], enable};
    end

    assign enabled = enable_sync[1];

    // ------------------------------------------------------------------------
    // Timer conditions
    // ------------------------------------------------------------------------
    assign refresh_due = (refresh_timer >= REFRESH_LAST);

    // PAUSE and WAKE last WAKE_CYCLES cycles with idle low, so the bias lines,
    // the limit and the keeper are back before a refresh or ready.
    assign wake_done   = (wake_timer >= WAKE_LAST);

    always_comb begin
        if (tx_valid)
            quiet_next = '0;
        else if (quiet_timer >= QUIET_MAX)
            quiet_next = QUIET_MAX;
        else
            quiet_next = quiet_timer + 1'b1;
    end

    assign quiet_timeout = (quiet_next >= QUIET_LIMIT);

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    always_comb begin
        state_next = state;

        case (state)
            RESET:   state_next = RELEASE;
            RELEASE: state_next = ACTIVE;
            ACTIVE:  if (refresh_due || quiet_timeout) state_next = DRAIN;
            DRAIN:   state_next = PAUSE;
            PAUSE:   if (wake_done) state_next = REFRESH;
            REFRESH: state_next = SETTLE;

            // A quiet timeout that lands inside a forced refresh holds the
            // lane here until the timer is full, so idle still rises at the
            // usual distance from the last tx_valid.
            SETTLE: begin
                if (!quiet_timeout)
                    state_next = ACTIVE;
                else if (quiet_next == QUIET_MAX)
                    state_next = IDLE;
            end

            IDLE: begin
                if (refresh_due)
                    state_next = PAUSE;
                else if (tx_valid)
                    state_next = WAKE;
            end

            // Idle has been low for the same gap that the idle refresh
            // leaves, so a refresh due now goes straight to the pulse.
            WAKE: begin
                if (!wake_done)
                    state_next = WAKE;
                else if (refresh_due)
                    state_next = REFRESH;
                else
                    state_next = ACTIVE;
            end

            default: state_next = RESET;
        endcase

        if (!enabled)
            state_next = RESET;
    end

    // ------------------------------------------------------------------------
    // State and timers
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= RESET;
            refresh_timer <= '0;
            quiet_timer   <= '0;
            wake_timer    <= '0;
        end else begin
            state <= state_next;

            if (state_next == state && (state == PAUSE || state == WAKE))
                wake_timer <= wake_timer + 1'b1;
            else
                wake_timer <= '0;

            if (state_next == RESET || state == RELEASE || state == SETTLE)
                refresh_timer <= '0;
            else if (!refresh_due)
                refresh_timer <= refresh_timer + 1'b1;

            if (state_next == RESET || state == RELEASE)
                quiet_timer <= '0;
            else
                quiet_timer <= quiet_next;
        end
    end

    // ------------------------------------------------------------------------
    // Registered outputs
    // ------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lane_reset <= 1'b1;
            ready_reg  <= 1'b0;
            refresh    <= 1'b0;
            idle       <= 1'b0;
        end else begin
            lane_reset <= (state_next == RESET) || (state_next == RELEASE);
            ready_reg  <= (state_next == ACTIVE);
            refresh    <= (state_next == REFRESH);
            idle       <= (state_next == IDLE);
        end
    end

    // Ready is gated by the raw enable so that it falls without waiting for
    // the synchroniser.
    assign ready = ready_reg & enable;

endmodule
