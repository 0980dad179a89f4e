// ==========================================================================
// fsm_reset_tb.sv    Reset test of trim_fsm from unknown state
// ==========================================================================

`timescale 1ns / 1ps

// ==========================================================================
// One reset case
// ==========================================================================

// Each case holds its own trim_fsm, so every register starts unknown. Its
// inputs are static from time zero, and RST_N is asserted once.
module fsm_reset_case #(
    parameter int         MODE     = 0,      // 0 off, 1 transmit, 2 trim
    parameter int         CLOCK    = 0,      // 0 running, 1 stopped low, 2 stopped high
    parameter logic [4:0] TRIM_SET = 5'd0,
    parameter logic       PD       = 1'b0
) (
    input  logic clk_free,
    input  logic rst_n,
    input  logic check,
    output int   unknown
);

    localparam int BITS = 14;

    logic       clk;
    logic [4:0] code, bank;
    logic       done, trim_range, bias_en, half;
    logic [BITS-1:0] outputs;
    logic [BITS-1:0] seen;

    assign clk = (CLOCK == 0) ? clk_free : (CLOCK == 2);

    trim_fsm dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .tx_en      (MODE != 0),
        .trim_en    (MODE == 2),
        .pd         (PD),
        .trim_set   (TRIM_SET),
        .code       (code),
        .done       (done),
        .trim_range (trim_range),
        .bias_en    (bias_en),
        .bank       (bank),
        .half       (half)
    );

    assign outputs = {code, done, trim_range, bias_en, bank, half};

    // Each output bit counts once, however often it is seen unknown.
    initial seen = '0;

    always @(posedge check) begin
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            if ($isunknown(outputs[bit_index]))
                seen[bit_index] = 1'b1;
    end

    always_comb begin
        unknown = 0;
        for (int bit_index = 0; bit_index < BITS; bit_index++)
            unknown += int'(seen[bit_index]);
    end

endmodule

// ==========================================================================
// Testbench
// ==========================================================================

module fsm_reset_tb;

    localparam int MODES  = 3;
    localparam int CLOCKS = 3;
    localparam int SETS   = 3;
    localparam int PDS    = 2;
    localparam int CASES  = MODES * CLOCKS * SETS * PDS;

    // TRIM_SET values 0, 21 and 31, five bits each
    localparam logic [14:0] SET_VALUES = {5'd31, 5'd21, 5'd0};

    // ----------------------------------------------------------------------
    // Stimulus
    // ----------------------------------------------------------------------

    // PH at 20 MHz. RST_N is released a quarter period after a rising edge.
    logic clk_free = 1'b0;
    logic rst_n    = 1'b1;
    logic check    = 1'b0;

    always #25 clk_free = ~clk_free;

    // A check pulse on each falling edge once reset has acted
    task automatic check_for(input int cycles);
        repeat (cycles) begin
            @(negedge clk_free);
            check = 1'b1;
            #1 check = 1'b0;
        end
    endtask

    int unknown [CASES];

    genvar index;
    generate
        for (index = 0; index < CASES; index++) begin : cases
            fsm_reset_case #(
                .MODE     (index / (CLOCKS * SETS * PDS)),
                .CLOCK    ((index / (SETS * PDS)) % CLOCKS),
                .TRIM_SET (SET_VALUES[5 * ((index / PDS) % SETS) +: 5]),
                .PD       (logic'(index % PDS))
            ) reset_case (
                .clk_free (clk_free),
                .rst_n    (rst_n),
                .check    (check),
                .unknown  (unknown[index])
            );
        end
    endgenerate

    // ----------------------------------------------------------------------
    // Sequence and result
    // ----------------------------------------------------------------------

    function automatic string case_name(input int number);
        string modes  [MODES]  = '{"off", "transmit", "trim"};
        string clocks [CLOCKS] = '{"running", "stopped_low", "stopped_high"};
        return $sformatf("%s/%s/set%0d/pd%0d",
                         modes[number / (CLOCKS * SETS * PDS)],
                         clocks[(number / (SETS * PDS)) % CLOCKS],
                         SET_VALUES[5 * ((number / PDS) % SETS) +: 5],
                         number % PDS);
    endfunction

    int total;

    initial begin
        // unknown start with the clock running
        repeat (4) @(posedge clk_free);

        // reset asserted between edges
        #10 rst_n = 1'b0;
        #5;
        check = 1'b1;
        #1 check = 1'b0;
        check_for(4);

        // released, then 120 cycles for a whole trim
        @(posedge clk_free);
        #12.5 rst_n = 1'b1;
        check_for(120);

        total = 0;
        for (int number = 0; number < CASES; number++) begin
            $display("fsm_reset case %s unknown %0d", case_name(number), unknown[number]);
            total += unknown[number];
        end
        $display("fsm_reset result cases %0d unknown_outputs %0d", CASES, total);
        $finish;
    end

endmodule
