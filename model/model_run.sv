// ==========================================================================
// model_run.sv    Model runs: power, code table and trim
// ==========================================================================

`timescale 1ns / 1ps

module model_run;

    import complex_pkg::*;

    // ----------------------------------------------------------------------
    // Carrier and pins
    // ----------------------------------------------------------------------

    logic       ph      = 1'b0;
    logic       rst_n   = 1'b1;
    logic       tx_en   = 1'b0;
    logic       trim_en = 1'b0;
    logic       data    = 1'b0;
    logic       data_q  = 1'b0;
    logic       qpsk_en = 1'b0;
    logic [4:0] trim_set = 5'd0;

    logic [4:0] code, bank;
    logic       done, trim_range, bias_en, half, pd;

    real half_period_ns;

    // PH is held high in reset and while TX_EN is low, as phase_select does
    logic ph_macro;
    assign ph_macro = ph | !(rst_n && tx_en);

    trim_fsm fsm (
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
        .data    (data),
        .data_q  (data_q),
        .qpsk_en (qpsk_en),
        .bank    (bank),
        .half    (half),
        .bias_en (bias_en),
        .pd      (pd)
    );

    initial begin
        #0.001;
        half_period_ns = 0.5e9 / tank.f_carrier;
        forever #(half_period_ns) ph = ~ph;
    end

    // Values are read 1 ns after the edge, once the model has stepped.
    task automatic carrier_periods(input integer count);
        repeat (count) @(posedge ph);
        #1;
    endtask

    // ----------------------------------------------------------------------
    // Figures
    // ----------------------------------------------------------------------

    task automatic figure(input string name, input real value);
        $display("%0s = %.6g", name, value);
    endtask

    task automatic steady_figures(input logic [4:0] setting, input logic half_on);
        figure("phase_deg", $abs(tank.steady_phase(setting, half_on)));
        figure("phase_signed_deg", tank.steady_phase(setting, half_on));
        figure("best_code", tank.best_code(1'b1));
    endtask

    // ----------------------------------------------------------------------
    // Power with a data pattern
    // ----------------------------------------------------------------------

    // One symbol from the +data file into DATA, or DATA and DATA_Q in QPSK.
    // A QPSK line is read whole, because %d would take 012 or 2 as a number.
    task automatic read_symbol(input integer fd, input string path, input integer index,
                               output logic found);
        integer bit_value;
        string  line, word, rest;
        found = 1'b0;
        if (!qpsk_en) begin
            if ($fscanf(fd, "%d\n", bit_value) != 1)
                return;
            if (bit_value != 0 && bit_value != 1)
                $fatal(1, "model_run: symbol %0d of %0s is not 0 or 1", index, path);
            data = bit_value[0];
        end else begin
            if ($fgets(line, fd) == 0)
                return;
            if ($sscanf(line, "%s%s", word, rest) != 1 || word.len() != 2
                || (word[0] != "0" && word[0] != "1") || (word[1] != "0" && word[1] != "1"))
                $fatal(1, "model_run: symbol %0d of %0s is not 00, 01, 11 or 10", index, path);
            data = word[0] == "1";
            data_q = word[1] == "1";
        end
        found = 1'b1;
    endtask

    // +data names a file of symbols, each 8 carrier periods: one 0 or 1 a
    // line, or with +qpsk two digits a line, DATA first. +settle is the
    // carrier-only time before the first symbol.
    task automatic power_run();
        integer settle, symbol_periods, fd, symbols, count, trace, bits;
        real    start_energy, start_periods, carrier_pp, carrier_tank;
        string  path, trace_path;
        logic   found;

        if (!$value$plusargs("settle=%d", settle))
            settle = 16;
        symbol_periods = 8;
        if (!$value$plusargs("data=%s", path))
            $fatal(1, "model_run: power needs +data=FILE");
        if (!$value$plusargs("code=%d", count))
            $fatal(1, "model_run: power needs +code=N");
        trim_set = count[4:0];
        trace = 0;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0)
                $fatal(1, "model_run: cannot write %0s", trace_path);
            if (qpsk_en)
                $fdisplay(trace, "period data data_q coil_pp_ma tank_v power_uw coil_phase_deg");
            else
                $fdisplay(trace, "period data coil_pp_ma tank_v power_uw coil_phase_deg");
        end

        carrier_periods(4);
        rst_n = 1'b1;
        tx_en = 1'b1;
        carrier_periods(settle);
        carrier_pp = tank.coil_pp_ma;
        carrier_tank = tank.tank_amplitude;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model_run: cannot open %0s", path);
        start_energy = tank.energy_j;
        start_periods = tank.periods;
        symbols = 0;
        read_symbol(fd, path, symbols, found);
        while (found) begin
            repeat (symbol_periods) begin
                carrier_periods(1);
                if (trace != 0 && qpsk_en)
                    $fdisplay(trace, "%0d %0d %0d %.5f %.5f %.3f %.4f", tank.periods, data,
                              data_q, tank.coil_pp_ma, tank.tank_amplitude,
                              1.0e6 * tank.power_w, tank.coil_phase_deg);
                else if (trace != 0)
                    $fdisplay(trace, "%0d %0d %.5f %.5f %.3f %.4f", tank.periods, data,
                              tank.coil_pp_ma, tank.tank_amplitude, 1.0e6 * tank.power_w,
                              tank.coil_phase_deg);
            end
            symbols = symbols + 1;
            read_symbol(fd, path, symbols, found);
        end
        if (!$feof(fd))
            $fatal(1, "model_run: %0s has a line that is not a symbol", path);
        $fclose(fd);
        if (symbols == 0)
            $fatal(1, "model_run: %0s holds no symbol", path);
        if (trace != 0)
            $fclose(trace);

        figure("symbols", symbols);
        figure("power_uw", 1.0e6 * (tank.energy_j - start_energy)
                           / ((tank.periods - start_periods) / tank.f_carrier));
        bits = qpsk_en ? 2 : 1;
        figure("energy_nj", 1.0e9 * (tank.energy_j - start_energy) / symbols);
        figure("energy_bit_nj", 1.0e9 * (tank.energy_j - start_energy) / (symbols * bits));
        figure("harmonics_uw", 1.0e6 * tank.harmonic_power);
        figure("logic_uw", 1.0e6 * (tank.e_front + tank.e_stage) * tank.f_carrier);
        figure("static_uw", 1.0e6 * tank.p_static);
        figure("coil_pp_ma", carrier_pp);
        figure("tank_v", carrier_tank);
        figure("vdd", tank.vdd);
        figure("traps", tank.traps);
        figure("h3_dbc", tank.h3_dbc);
        steady_figures(trim_set, 1'b1);
    endtask

    // ----------------------------------------------------------------------
    // Steady state at every code
    // ----------------------------------------------------------------------

    logic [4:0] table_bank;
    logic       table_half;

    task automatic code_table();
        integer settle;
        if (!$value$plusargs("settle=%d", settle))
            settle = 24;
        $display("code half phase_deg coil_pp_ma tank_v power_uw");
        rst_n = 1'b1;
        tx_en = 1'b1;
        force tank.bank = table_bank;
        force tank.half = table_half;
        for (int half_on = 0; half_on < 2; half_on++) begin
            for (int setting = 0; setting < 32; setting++) begin
                table_bank = setting[4:0];
                table_half = half_on[0];
                carrier_periods(settle);
                $display("%0d %0d %.4f %.4f %.4f %.2f", setting, half_on,
                         tank.steady_phase(setting[4:0], half_on[0]),
                         tank.coil_pp_ma, tank.tank_amplitude, 1.0e6 * tank.power_w);
            end
        end
        release tank.bank;
        release tank.half;
        figure("best_code", tank.best_code(1'b1));
    endtask

    // ----------------------------------------------------------------------
    // Trim by the FSM, as the tester procedure runs it
    // ----------------------------------------------------------------------

    task automatic trim_run();
        integer settle, limit, trace;
        string  trace_path;
        if (!$value$plusargs("settle=%d", settle))
            settle = 16;
        limit = 400;
        trace = 0;
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0)
                $fatal(1, "model_run: cannot write %0s", trace_path);
            $fdisplay(trace, "period bank half pd phase_deg coil_pp_ma");
        end

        carrier_periods(4);
        rst_n = 1'b1;
        tx_en = 1'b1;
        carrier_periods(settle);
        trim_en = 1'b1;
        while (!done && limit > 0) begin
            carrier_periods(1);
            limit = limit - 1;
            if (trace != 0)
                $fdisplay(trace, "%0d %0d %0d %0d %.4f %.5f", tank.periods, bank, half, pd,
                          tank.steady_phase(bank, half), tank.coil_pp_ma);
        end
        if (trace != 0)
            $fclose(trace);
        if (!done)
            $fatal(1, "model_run: TRIM_DONE never rose");
        carrier_periods(2);

        figure("code", code);
        figure("trim_range", trim_range);
        figure("coil_pp_ma", tank.coil_pp_ma);
        figure("tank_v", tank.tank_amplitude);
        figure("vdd", tank.vdd);
        figure("traps", tank.traps);
        steady_figures(code, 1'b1);
        trim_en = 1'b0;
    endtask

    // ----------------------------------------------------------------------
    // Mode
    // ----------------------------------------------------------------------

    initial begin
        string mode, given;
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "model_run: no +mode=power|codes|trim");

        // +qpsk is a bare flag, only for power runs
        if ($value$plusargs("qpsk=%s", given))
            $fatal(1, "model_run: +qpsk takes no value");
        qpsk_en = $test$plusargs("qpsk");
        if (qpsk_en && mode != "power")
            $fatal(1, "model_run: +qpsk applies to power runs only");

        // RST_N falls once the carrier runs, so every flop sees its reset
        #1 rst_n = 1'b0;
        if (mode == "power")
            power_run();
        else if (mode == "codes")
            code_table();
        else if (mode == "trim")
            trim_run();
        else
            $fatal(1, "model_run: unknown mode %0s", mode);
        $display("MODEL DONE");
        $finish;
    end

endmodule
