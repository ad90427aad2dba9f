// ============================================================================
// lane_scenario.sv  --  sequencer and scripted sender for lane benches
// ============================================================================
`timescale 1ns / 1ps

module lane_scenario #(
    parameter int IDLE_CYCLES = 400,
    parameter int WAKE_CYCLES = 1,
    parameter int SCRIPT      = 0
) (
    input  wire        clk_bit,
    output logic       lane_in,
    output logic       lane_reset,
    output logic       refresh,
    output logic       idle,
    output logic       ready,
    output logic       enable,
    output logic       tx_valid,
    output logic [4:0] phase
);

    // ------------------------------------------------------------------------
    // Script settings (clk cycles of 10 ns)
    // ------------------------------------------------------------------------
    localparam int RESET_CYCLES  = 10;
    localparam int SHORT_IDLE    = 50;
    localparam int IDLE_ENTRY    = IDLE_CYCLES + 100;
    localparam int IDLE_REFRESH  = 900;
    localparam int CONSTANT_RUN  = 1500;
    localparam int WAKE_BITS     = 20;
    localparam int BURST_BITS    = 10;
    localparam int ENABLE_LOW    = 10;
    localparam int FINAL_HOLD    = 3;

    localparam int ANY           = -1;

    typedef enum logic [1:0] {PRBS, ZEROS, ONES} pattern_t;

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // The bit clock comes from the deck. Generated here, Icarus ran
    // ahead of ngspice and failed with a time reversal whenever the analog
    // solver rejected a step.
    logic [2:0] bit_phase = 3'd4;
    logic       clk       = 1'b0;

    // clk_bit runs at 250 MHz and both of its edges step the bits, which
    // halves the analog time points that the clock's ramps set. The 100 MHz
    // clk rises on every fifth clk_bit edge, so bit phase 0 of each word
    // starts on a clk edge.
    always @(posedge clk_bit or negedge clk_bit) begin
        bit_phase <= (bit_phase == 3'd4) ? 3'd0 : bit_phase + 3'd1;
        clk       <= (bit_phase == 3'd4) || (bit_phase == 3'd0);
    end

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------
    logic rst_n = 1'b0;

    sequencer #(
        .IDLE_CYCLES (IDLE_CYCLES),
        .WAKE_CYCLES (WAKE_CYCLES)
    ) sequencer_0 (
        .clk        (clk),
        .rst_n      (rst_n),
        .enable     (enable),
        .tx_valid   (tx_valid),
        .lane_reset (lane_reset),
        .refresh    (refresh),
        .idle       (idle),
        .ready      (ready)
    );

    // ------------------------------------------------------------------------
    // PRBS7 source
    // ------------------------------------------------------------------------
    // x^7 + x^6 + 1 from the all-ones seed. Each new feedback bit is sent,
    // so the stream starts 0000001.
    function automatic logic [11:0] prbs_word(input logic [6:0] state);
        logic [4:0] word;
        for (int i = 0; i < 5; i++) begin
            word[i] = state[6] ^ state[5];
            state   = {state[5:0], word[i]};
        end
        return {word, state};
    endfunction

    // ------------------------------------------------------------------------
    // Sender
    // ------------------------------------------------------------------------
    logic [6:0] lfsr    = 7'h7f;
    logic [4:0] word    = 5'b00000;
    pattern_t   pattern = PRBS;

    initial begin
        enable   = 1'b0;
        tx_valid = 1'b0;
        phase    = 5'd0;
    end

    always @(posedge clk) begin
        if (!enable)
            word <= 5'b00000;
        else if (tx_valid && ready)
            case (pattern)
                ZEROS:   word <= 5'b00000;
                ONES:    word <= 5'b11111;
                default: {word, lfsr} <= prbs_word(lfsr);
            endcase
        else
            word <= {5{word[4]}};
    end

    assign lane_in = word[bit_phase];

    // ------------------------------------------------------------------------
    // Script steps
    // ------------------------------------------------------------------------
    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    // Sends words until at least min_bits are out and the burst ends on
    // last_bit. With last_bit given, the next PRBS bit must be its opposite,
    // so the burst after an idle starts by leaving the held state.
    task automatic burst(input int min_bits, input int last_bit);
        logic [11:0] step;
        logic [11:0] following;
        int          bits_sent;
        bit          done;

        pattern   <= PRBS;
        tx_valid  <= 1'b1;
        bits_sent = 0;
        done      = 1'b0;

        while (!done) begin
            @(posedge clk);
            if (tx_valid && ready) begin
                step      = prbs_word(lfsr);
                following = prbs_word(step[6:0]);
                bits_sent = bits_sent + 5;
                done      = (bits_sent >= min_bits)
                         && (last_bit == ANY || (step[11] == last_bit
                                                 && following[7] != last_bit));
            end
        end

        tx_valid <= 1'b0;
    endtask

    task automatic constant_run(input pattern_t level, input int cycles);
        pattern  <= level;
        tx_valid <= 1'b1;
        wait_cycles(cycles);
        tx_valid <= 1'b0;
    endtask

    task automatic next_phase;
        phase <= phase + 5'd1;
    endtask

    // ------------------------------------------------------------------------
    // Scripts
    // ------------------------------------------------------------------------
    // Every wait after a burst counts from the edge that sampled its last
    // tx_valid, so a wait of IDLE_CYCLES + k raises tx_valid k edges after
    // the quiet timeout.
    initial begin
        wait_cycles(RESET_CYCLES);
        rst_n <= 1'b1;
        wait_cycles(2);

        case (SCRIPT)
            0: begin
                // Power-up wake
                next_phase;
                enable <= 1'b1;
                burst(WAKE_BITS, 0);

                // Short idles
                next_phase;
                wait_cycles(SHORT_IDLE);
                next_phase;
                burst(BURST_BITS, 1);
                next_phase;
                wait_cycles(SHORT_IDLE);

                // Requests that meet the quiet timeout
                // The first timeout restarts the refresh timer a short burst
                // ahead of the quiet timer. The second timeout therefore meets
                // a forced refresh that began 3 cycles earlier, and the first
                // idle entry waits 2 cycles after its forced refresh.
                next_phase;
                burst(BURST_BITS, 0);
                next_phase;
                wait_cycles(IDLE_CYCLES);
                next_phase;
                burst(BURST_BITS, 1);
                next_phase;
                wait_cycles(IDLE_CYCLES);

                // Idle entry
                next_phase;
                burst(BURST_BITS, 0);
                next_phase;
                wait_cycles(IDLE_ENTRY);
                next_phase;
                burst(BURST_BITS, 1);
                next_phase;
                wait_cycles(IDLE_ENTRY);

                // Enable drop after a 1
                next_phase;
                burst(BURST_BITS, 1);
                next_phase;
                enable <= 1'b0;
                wait_cycles(ENABLE_LOW);

                // Second wake
                next_phase;
                enable <= 1'b1;
                burst(WAKE_BITS, ANY);
            end

            default: begin
                // Power-up wake
                next_phase;
                enable <= 1'b1;
                burst(WAKE_BITS, 0);

                // Idles past the first idle refresh
                next_phase;
                wait_cycles(IDLE_REFRESH);
                next_phase;
                burst(BURST_BITS, 1);
                next_phase;
                wait_cycles(IDLE_REFRESH);

                // Constant data
                next_phase;
                constant_run(ZEROS, CONSTANT_RUN);
                next_phase;
                constant_run(ONES, CONSTANT_RUN);

                // Requests around the quiet timeout
                next_phase;
                wait_cycles(IDLE_CYCLES - 1);
                next_phase;
                burst(BURST_BITS, 0);
                next_phase;
                wait_cycles(IDLE_CYCLES);
                next_phase;
                burst(BURST_BITS, 1);

                // The timeout above restarted the refresh timer a short burst
                // ahead of the quiet timer. A short idle and burst move the
                // last trial clear of the next forced refresh.
                next_phase;
                wait_cycles(SHORT_IDLE);
                next_phase;
                burst(BURST_BITS, 0);

                next_phase;
                wait_cycles(IDLE_CYCLES + 1);

                // Final burst
                next_phase;
                burst(WAKE_BITS, ANY);
            end
        endcase

        next_phase;
        wait_cycles(FINAL_HOLD);
    end

endmodule
