// ==========================================================================
// trim_fsm.sv    Tank tuning successive-approximation FSM
// ==========================================================================

`timescale 1ns / 1ps

module trim_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tx_en,
    input  logic       trim_en,
    input  logic       pd,
    input  logic [4:0] trim_set,
    output logic [4:0] code,
    output logic       done,
    output logic       trim_range,
    output logic       bias_en,
    output logic [4:0] bank,
    output logic       half
);

    // ----------------------------------------------------------------------
    // Timing constants (carrier cycles)
    // ----------------------------------------------------------------------

    // The start reaches the gated sequencer one cycle after the TRIM_EN edge
    // detect, so the first wait is cut to 23 cycles to keep the first vote
    // and DONE on their carrier cycle. BIAS_EN and the first code come one
    // cycle later, with 1.15 us of bias start-up before the first vote.
    localparam logic [4:0] START_WAIT = 5'd22;   // 23 cycles
    localparam logic [4:0] BIT_WAIT   = 5'd7;    // 8 cycles
    localparam logic [4:0] VOTES      = 5'd4;    // 5 samples

    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        SETTLE = 2'd1,
        VOTE   = 2'd2
    } state_t;

    // ----------------------------------------------------------------------
    // Sequencer reset synchroniser
    // ----------------------------------------------------------------------

    // The sequencer is cleared asynchronously when TX_EN falls, because the
    // carrier (and with it clk) can stop in that mode. Its release goes
    // through two flops, so the gated registers see it as a timed recovery.
    logic tx_rst_n;
    logic seq_rst_meta, seq_rst_n;

    assign tx_rst_n = rst_n & tx_en;

    always_ff @(posedge clk or negedge tx_rst_n) begin
        if (!tx_rst_n) begin
            seq_rst_meta <= 1'b0;
            seq_rst_n    <= 1'b0;
        end else begin
            seq_rst_meta <= 1'b1;
            seq_rst_n    <= seq_rst_meta;
        end
    end

    // ----------------------------------------------------------------------
    // TRIM_EN synchroniser and edge detect
    // ----------------------------------------------------------------------

    logic trim_meta, trim_sync, trim_prev, trim_rise;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_meta <= 1'b0;
            trim_sync <= 1'b0;
            trim_prev <= 1'b0;
            trim_rise <= 1'b0;
        end else begin
            trim_meta <= trim_en;
            trim_sync <= trim_meta;
            trim_prev <= trim_sync;
            trim_rise <= trim_sync && !trim_prev;
        end
    end

    // ----------------------------------------------------------------------
    // Clock gate
    // ----------------------------------------------------------------------

    // The gated registers change only while the sequencer is busy or a start
    // is pending, and the registered enable decides one edge ahead. trim_rise
    // covers the start edge, trim_sync the abort edge after TRIM_EN falls,
    // and busy the edge that returns the sequencer to IDLE.
    state_t state;
    logic   busy;
    logic   clock_on;
    logic   gclk;

    assign busy = (state != IDLE);

    always_ff @(posedge clk or negedge seq_rst_n) begin
        if (!seq_rst_n)
            clock_on <= 1'b0;
        else
            clock_on <= trim_sync || trim_rise || busy;
    end

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (clock_on),
        .GCLK (gclk)
    );

    // ----------------------------------------------------------------------
    // PD synchroniser
    // ----------------------------------------------------------------------

    // PD is read only in a vote, at least 23 gated cycles after a start, so
    // its synchroniser is gated too.
    logic pd_meta, pd_sync;

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            pd_meta <= 1'b0;
            pd_sync <= 1'b0;
        end else begin
            pd_meta <= pd;
            pd_sync <= pd_meta;
        end
    end

    // ----------------------------------------------------------------------
    // Sequencer
    // ----------------------------------------------------------------------

    logic [4:0] count;
    logic [2:0] votes;
    logic [2:0] bit_index;

    logic       start;
    logic [2:0] votes_next;
    logic       last_vote;
    logic       lagging;
    logic [4:0] sar;
    logic [4:0] sar_decided;

    assign start      = (state == IDLE) && seq_rst_n && trim_rise;
    assign votes_next = votes + {2'b00, pd_sync};
    assign last_vote  = (state == VOTE) && (count == 5'd0);
    assign lagging    = (votes_next >= 3'd3);

    always_comb begin
        sar_decided = sar;
        if (lagging)
            sar_decided[bit_index] = 1'b0;
    end

    always_ff @(posedge gclk or negedge seq_rst_n) begin
        if (!seq_rst_n) begin
            state     <= IDLE;
            count     <= 5'd0;
            votes     <= 3'd0;
            bit_index <= 3'd4;
        end else if (state != IDLE && !trim_sync) begin
            state     <= IDLE;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state     <= SETTLE;
                        count     <= START_WAIT;
                        bit_index <= 3'd4;
                    end
                end

                SETTLE: begin
                    votes <= 3'd0;
                    if (count == 5'd0) begin
                        state <= VOTE;
                        count <= VOTES;
                    end else begin
                        count <= count - 5'd1;
                    end
                end

                VOTE: begin
                    votes <= votes_next;
                    if (count != 5'd0) begin
                        count <= count - 5'd1;
                    end else if (bit_index == 3'd0) begin
                        state <= IDLE;
                    end else begin
                        state     <= SETTLE;
                        count     <= BIT_WAIT;
                        bit_index <= bit_index - 3'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ----------------------------------------------------------------------
    // Result registers
    // ----------------------------------------------------------------------

    // These keep their value through an abort and after TRIM_EN falls, so
    // they are cleared by RST_N only.
    logic half_on;

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            sar        <= 5'b00000;
            done       <= 1'b0;
            trim_range <= 1'b0;
            half_on    <= 1'b1;
        end else if (start) begin
            sar        <= 5'b10000;
            done       <= 1'b0;
            trim_range <= 1'b0;
            half_on    <= 1'b0;
        end else if (last_vote && trim_sync) begin
            if (bit_index == 3'd0) begin
                sar        <= sar_decided;
                done       <= 1'b1;
                trim_range <= (sar_decided == 5'b00000) || (sar_decided == 5'b11111);
                half_on    <= 1'b1;
            end else begin
                sar                    <= sar_decided;
                sar[bit_index - 3'd1]  <= 1'b1;
            end
        end
    end

    // ----------------------------------------------------------------------
    // Outputs
    // ----------------------------------------------------------------------

    assign code    = sar;
    assign bias_en = (state != IDLE) && trim_en && tx_en;
    assign bank    = trim_en ? sar : trim_set;
    assign half    = trim_en ? half_on : 1'b1;

endmodule
