// ==========================================================================
// fsm_tb.sv    Self-checking trim FSM testbench around the model
// ==========================================================================

`timescale 1ns / 1ps

module fsm_tb;

    // ----------------------------------------------------------------------
    // Carrier, pins and detector override
    // ----------------------------------------------------------------------

    localparam integer SEARCH_LIMIT = 400;

    logic       ph       = 1'b0;
    logic       rst_n    = 1'b1;
    logic       tx_en    = 1'b0;
    logic       trim_en  = 1'b0;
    logic [4:0] trim_set = 5'd0;

    // 0: model, 1: stuck high, 2: stuck low, 3: alternating
    integer     pd_mode  = 0;
    logic       pd_alternate = 1'b0;
    logic       pd_model, pd;

    logic [4:0] code, bank;
    logic       done, trim_range, bias_en, half;

    integer failures = 0;
    integer checks   = 0;

    always @(posedge ph)
        pd_alternate <= ~pd_alternate;

    assign pd = (pd_mode == 1) ? 1'b1 :
                (pd_mode == 2) ? 1'b0 :
                (pd_mode == 3) ? pd_alternate : pd_model;

    // PH is held high in reset and while TX_EN is low, as phase_select does,
    // so the FSM's clock stops with the carrier.
    logic ph_macro;
    assign ph_macro = ph | !(rst_n && tx_en);

    trim_fsm dut (
        .clk        (ph_macro),
        .rst_n      (rst_n),
        .tx_en      (tx_en),
        .trim_en    (trim_en),
        .pd         (pd),
        .trim_set   (trim_set),
        .code       (code),
        .done       (done),
        .trim_range (trim_range),
        .bias_en    (bias_en),
        .bank       (bank),
        .half       (half)
    );

    coil_model tank (
        .ph      (ph),
        .tx_en   (tx_en),
        .data    (1'b0),
        .bank    (bank),
        .half    (half),
        .bias_en (bias_en),
        .pd      (pd_model)
    );

    always #25 ph = ~ph;

    // ----------------------------------------------------------------------
    // Checks
    // ----------------------------------------------------------------------

    task automatic check(input string name, input logic ok, input string detail);
        checks = checks + 1;
        if (ok !== 1'b1) begin
            failures = failures + 1;
            $display("FAIL %0s: %0s", name, detail);
        end else begin
            $display("ok   %0s", name);
        end
    endtask

    task automatic periods(input integer count);
        repeat (count) @(posedge ph);
        #1;
    endtask

    task automatic reset_macro();
        trim_en = 1'b0;
        rst_n   = 1'b0;
        periods(4);
        rst_n   = 1'b1;
        tx_en   = 1'b1;
        periods(16);
    endtask

    // Raises TRIM_EN and waits for TRIM_DONE; returns the periods taken.
    task automatic search(output integer taken);
        trim_en = 1'b1;
        taken = 0;
        while (done !== 1'b1 && taken < SEARCH_LIMIT) begin
            periods(1);
            taken = taken + 1;
        end
    endtask

    // ----------------------------------------------------------------------
    // Search on the model at one coil
    // ----------------------------------------------------------------------

    integer search_periods;

    task automatic coil_case(input real inductance);
        integer taken, best, offset;
        string  name;
        name = $sformatf("coil %.2f uH", inductance * 1.0e6);
        tank.l1 = inductance;
        tank.rebuild();
        pd_mode = 0;
        reset_macro();
        search(taken);
        best = tank.best_code(1'b1);
        offset = int'(code) - best;
        check({name, " done"}, done === 1'b1, $sformatf("no TRIM_DONE in %0d periods", taken));
        check({name, " code"}, offset >= -1 && offset <= 1,
              $sformatf("code %0d, model's best %0d", code, best));
        check({name, " in range"}, trim_range === 1'b0, "TRIM_RANGE high");
        check({name, " HALF on"}, half === 1'b1, "HALF low after the search");
        check({name, " bias off"}, bias_en === 1'b0, "BIAS_EN still high after the search");
        $display("     %0s: code %0d, best %0d, phase %.2f deg, %0d periods", name, code, best,
                 tank.steady_phase(code, 1'b1), taken);
        search_periods = taken;
        trim_en = 1'b0;
        periods(4);
    endtask

    // ----------------------------------------------------------------------
    // Detector faults
    // ----------------------------------------------------------------------

    task automatic stuck_case(input integer mode, input logic [4:0] expected, input string name);
        integer taken;
        reset_macro();
        pd_mode = mode;
        search(taken);
        check({name, " done"}, done === 1'b1, "no TRIM_DONE");
        check({name, " code"}, code === expected, $sformatf("code %0d, not %0d", code, expected));
        check({name, " TRIM_RANGE"}, trim_range === 1'b1, "TRIM_RANGE low at an end code");
        trim_en = 1'b0;
        pd_mode = 0;
        periods(4);
    endtask

    task automatic alternating_case();
        integer taken;
        reset_macro();
        pd_mode = 3;
        search(taken);
        check("alternating PD done", done === 1'b1, "no TRIM_DONE");
        check("alternating PD time", taken == search_periods,
              $sformatf("%0d periods, a model search took %0d", taken, search_periods));
        check("alternating PD known code", ^code !== 1'bx, "unknown code");
        check("alternating PD TRIM_RANGE", trim_range === (code == 5'd0 || code == 5'd31),
              $sformatf("TRIM_RANGE %b at code %0d", trim_range, code));
        trim_en = 1'b0;
        pd_mode = 0;
        periods(4);
    endtask

    // ----------------------------------------------------------------------
    // Mode changes
    // ----------------------------------------------------------------------

    task automatic trim_dropped_case();
        integer taken;
        logic [4:0] first;
        tank.l1 = 1.0e-6;
        tank.rebuild();
        reset_macro();
        trim_set = 5'd21;
        trim_en = 1'b1;
        periods(search_periods / 2);
        trim_en = 1'b0;
        periods(6);
        check("TRIM_EN dropped: no done", done === 1'b0, "TRIM_DONE rose after an abort");
        check("TRIM_EN dropped: bias off", bias_en === 1'b0, "BIAS_EN high with TRIM_EN low");
        check("TRIM_EN dropped: bank on TRIM_SET", bank === 5'd21 && half === 1'b1,
              $sformatf("bank %0d half %b", bank, half));
        periods(20);
        check("TRIM_EN dropped: stays idle", done === 1'b0 && bias_en === 1'b0,
              "the search went on without TRIM_EN");
        search(taken);
        first = code;
        check("TRIM_EN dropped: next search", done === 1'b1 && taken == search_periods,
              $sformatf("done %b after %0d periods", done, taken));
        check("TRIM_EN dropped: next code", int'(first) - tank.best_code(1'b1) >= -1 &&
              int'(first) - tank.best_code(1'b1) <= 1, $sformatf("code %0d", first));
        trim_en = 1'b0;
        periods(4);
    endtask

    // TRIM_EN raised with the carrier off is read once TX_EN rises
    task automatic tx_low_case();
        integer taken;
        reset_macro();
        tx_en = 1'b0;
        periods(4);
        trim_en = 1'b1;
        periods(SEARCH_LIMIT);
        check("TX_EN low: no search", done === 1'b0, "TRIM_DONE with TX_EN low");
        check("TX_EN low: bias off", bias_en === 1'b0, "BIAS_EN with TX_EN low");
        check("TX_EN low: bank holds the code", bank === code,
              $sformatf("bank %0d code %0d", bank, code));
        tx_en = 1'b1;
        taken = 0;
        while (done !== 1'b1 && taken < SEARCH_LIMIT) begin
            periods(1);
            taken = taken + 1;
        end
        check("TX_EN low: search once TX_EN rises", done === 1'b1 &&
              int'(code) - tank.best_code(1'b1) >= -1 && int'(code) - tank.best_code(1'b1) <= 1,
              $sformatf("done %b code %0d after %0d periods", done, code, taken));
        trim_en = 1'b0;
        periods(4);
    endtask

    task automatic reset_mid_search_case();
        integer taken;
        reset_macro();
        trim_set = 5'd9;
        trim_en = 1'b1;
        periods(search_periods / 2);
        rst_n = 1'b0;
        #7;
        check("RST_N mid-search: code cleared", code === 5'd0, $sformatf("code %0d", code));
        check("RST_N mid-search: done low", done === 1'b0 && trim_range === 1'b0,
              $sformatf("done %b range %b", done, trim_range));
        check("RST_N mid-search: bias off", bias_en === 1'b0, "BIAS_EN held in reset");
        periods(3);

        // TRIM_EN still high is a fresh request once the reset is released
        rst_n = 1'b1;
        search(taken);
        check("RST_N mid-search: search again", done === 1'b1 && taken == search_periods,
              $sformatf("done %b after %0d periods", done, taken));
        check("RST_N mid-search: code", int'(code) - tank.best_code(1'b1) >= -1 &&
              int'(code) - tank.best_code(1'b1) <= 1, $sformatf("code %0d", code));
        trim_en = 1'b0;
        periods(4);
    endtask

    // A stored code applied on TRIM_SET after a reset, as in production
    task automatic reset_apply_case();
        integer taken;
        logic [4:0] stored;
        real trimmed_phase;
        tank.l1 = 1.1e-6;
        tank.rebuild();
        reset_macro();
        search(taken);
        stored = code;
        trimmed_phase = tank.steady_phase(stored, 1'b1);
        trim_en = 1'b0;
        rst_n = 1'b0;
        periods(4);
        trim_set = stored;
        rst_n = 1'b1;
        periods(30);
        check("reset and apply: bank", bank === stored && half === 1'b1,
              $sformatf("bank %0d half %b, stored %0d", bank, half, stored));
        check("reset and apply: read-out cleared", code === 5'd0 && done === 1'b0,
              $sformatf("code %0d done %b", code, done));
        check("reset and apply: tank phase", $abs(tank.steady_phase(bank, half) - trimmed_phase) < 1.0e-9,
              "the tank is not at its trimmed phase");
        check("reset and apply: transmit", tank.coil_pp_ma > 0.8 * tank.steady_coil_pp(bank, half),
              $sformatf("coil %.2f mA pp", tank.coil_pp_ma));
        trim_set = 5'd0;
    endtask

    // ----------------------------------------------------------------------
    // Sequence
    // ----------------------------------------------------------------------

    initial begin
        #1;
        coil_case(1.0e-6);
        coil_case(0.9e-6);
        coil_case(1.1e-6);
        coil_case(0.95e-6);
        coil_case(1.05e-6);
        coil_case(0.93e-6);
        stuck_case(1, 5'd0,  "PD stuck high");
        stuck_case(2, 5'd31, "PD stuck low");
        alternating_case();
        trim_dropped_case();
        tx_low_case();
        reset_mid_search_case();
        reset_apply_case();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish;
    end

    initial begin
        #20ms;
        $display("failures = %0d", failures + 1);
        $display("BENCH FAIL watchdog");
        $finish;
    end

endmodule
