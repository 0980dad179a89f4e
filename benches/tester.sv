// ==========================================================================
// tester.sv    Production tester sequence for the link and driver benches
// ==========================================================================

`timescale 1ns / 1ps

// Outputs change on the CLK40 rising edge here. The 5 ns after the edge is
// the output delay of the d_cosim instance in tester.spice. This module runs
// in Verilator without --timing, because libvvp hosts one Icarus simulation
// per ngspice process and the link bench already runs trim_fsm there.
module tester #(
    parameter bit       DRIVER     = 1'b0,
    parameter bit [4:0] DRIVER_SET = 5'd11,
    parameter bit [6:0] PRBS_SEED  = 7'b1110110,
    parameter int       RESET_EDGES = 4
) (
    input  logic       clk40,
    input  logic       done,
    input  logic [4:0] code,
    output logic       rst_n,
    output logic       tx_en,
    output logic       trim_en,
    output logic [4:0] trim_set,
    output logic       data,
    output logic       carrier_win,
    output logic       bpsk_win
);

    // ----------------------------------------------------------------------
    // Sequence lengths (CLK40 rising edges)
    // ----------------------------------------------------------------------

    localparam int STEP_EDGES     = 4;
    localparam int READ_EDGES     = 2;
    localparam int CARRIER_EDGES  = DRIVER ? 12 : 40;
    localparam int SYMBOL_EDGES   = 16;
    localparam int SYMBOLS        = DRIVER ? 4 : 12;

    typedef enum logic [2:0] {
        RESET,
        POWER,
        ENABLE,
        WAIT_DONE,
        READ_CODE,
        CARRIER,
        BPSK,
        HOLD
    } phase_t;

    phase_t     phase;
    int         edges;
    int         symbol;
    logic [6:0] prbs;

    initial begin
        phase       = RESET;
        edges       = 0;
        symbol      = 0;
        prbs        = PRBS_SEED;
        rst_n       = 1'b0;
        tx_en       = 1'b0;
        trim_en     = 1'b0;
        trim_set    = DRIVER ? DRIVER_SET : 5'd0;
        data        = 1'b0;
        carrier_win = 1'b0;
        bpsk_win    = 1'b0;
    end

    // ----------------------------------------------------------------------
    // Next symbol
    // ----------------------------------------------------------------------

    // The driver variant reverses at every symbol. The link sends PRBS7 from
    // a seed that reverses at 6 of its 12 symbols, as random data does.
    logic       next_data;
    logic [6:0] next_prbs;

    assign next_data = DRIVER ? ~data : prbs[6];
    assign next_prbs = DRIVER ? prbs  : {prbs[5:0], prbs[6] ^ prbs[5]};

    // ----------------------------------------------------------------------
    // Sequencer
    // ----------------------------------------------------------------------

    always_ff @(posedge clk40) begin
        edges <= edges + 1;

        case (phase)
            RESET: begin
                if (edges == RESET_EDGES - 1) begin
                    rst_n <= 1'b1;
                    phase <= POWER;
                    edges <= 0;
                end
            end

            // TX_EN comes at the same edge whatever RESET_EDGES is, so a late
            // reset release moves the divide-by-2 phase against the data.
            POWER: begin
                if (edges == 2 * STEP_EDGES - RESET_EDGES - 1) begin
                    tx_en <= 1'b1;
                    edges <= 0;
                    if (DRIVER) begin
                        carrier_win <= 1'b1;
                        phase       <= CARRIER;
                    end else begin
                        phase <= ENABLE;
                    end
                end
            end

            ENABLE: begin
                if (edges == STEP_EDGES - 1) begin
                    trim_en <= 1'b1;
                    phase   <= WAIT_DONE;
                    edges   <= 0;
                end
            end

            WAIT_DONE: begin
                edges <= 0;
                if (done) begin
                    trim_set <= code;
                    phase    <= READ_CODE;
                end
            end

            READ_CODE: begin
                if (edges == READ_EDGES - 1) begin
                    trim_en     <= 1'b0;
                    carrier_win <= 1'b1;
                    phase       <= CARRIER;
                    edges       <= 0;
                end
            end

            CARRIER: begin
                if (edges == CARRIER_EDGES - 1) begin
                    carrier_win <= 1'b0;
                    bpsk_win    <= 1'b1;
                    phase       <= BPSK;
                    edges       <= 0;
                    symbol      <= 1;
                    data        <= next_data;
                    prbs        <= next_prbs;
                end
            end

            BPSK: begin
                if (edges == SYMBOL_EDGES - 1) begin
                    edges <= 0;
                    if (symbol == SYMBOLS) begin
                        bpsk_win <= 1'b0;
                        phase    <= HOLD;
                    end else begin
                        symbol <= symbol + 1;
                        data   <= next_data;
                        prbs   <= next_prbs;
                    end
                end
            end

            default: edges <= 0;
        endcase
    end

endmodule

// d_cosim lists every vector most significant bit first, so in_bus[6] is
// CLK40 and out_bus[10] is RST_N.
module tester_cosim #(
    parameter bit       DRIVER      = 1'b0,
    parameter bit [4:0] DRIVER_SET  = 5'd11,
    parameter int       RESET_EDGES = 4
) (
    input  logic [6:0]  in_bus,
    output logic [10:0] out_bus
);

    logic       rst_n, tx_en, trim_en, data, carrier_win, bpsk_win;
    logic [4:0] trim_set;

    tester #(
        .DRIVER      (DRIVER),
        .DRIVER_SET  (DRIVER_SET),
        .RESET_EDGES (RESET_EDGES)
    ) sequence_gen (
        .clk40       (in_bus[6]),
        .done        (in_bus[5]),
        .code        (in_bus[4:0]),
        .rst_n       (rst_n),
        .tx_en       (tx_en),
        .trim_en     (trim_en),
        .trim_set    (trim_set),
        .data        (data),
        .carrier_win (carrier_win),
        .bpsk_win    (bpsk_win)
    );

    assign out_bus = {rst_n, tx_en, trim_en, trim_set, data, carrier_win, bpsk_win};

endmodule
