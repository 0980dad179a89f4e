// ==========================================================================
// coil_model.sv    Real-number model of the driver and coil tank
// ==========================================================================

`timescale 1ns / 1ps

module coil_model
    import complex_pkg::*;
(
    input  logic       ph,
    input  logic       tx_en,
    input  logic       data,
    // QPSK pins default low, so a bench that leaves them out runs BPSK
    input  logic       data_q  = 1'b0,
    input  logic       qpsk_en = 1'b0,
    input  logic [4:0] bank,
    input  logic       half,
    input  logic       bias_en,
    output logic       pd
);

    // ----------------------------------------------------------------------
    // Board values (board defaults, any of them overridden by plusarg)
    // ----------------------------------------------------------------------

    real f_carrier = 20.0e6;
    real l1        = 1.0e-6;
    real q_coil    = 8.0;
    real c_tank    = 39.0e-12;
    integer traps  = 4;
    real l3        = 470.0e-9;
    real c3        = 15.0e-12;
    real q3        = 30.0;
    real l5        = 470.0e-9;
    real c5        = 5.39e-12;
    real q5        = 30.0;
    real l7        = 470.0e-9;
    real c7        = 2.75e-12;
    real q7        = 30.0;
    real l9        = 470.0e-9;
    real c9        = 1.66e-12;
    real q9        = 30.0;
    real cd        = 5.7e-12;
    real l_bond    = 1.0e-9;
    real r_bond    = 0.05;
    real c_board   = 1.0e-12;
    real c_vmid    = 10.0e-9;

    // ----------------------------------------------------------------------
    // Block values, from the block simulations at one corner
    // ----------------------------------------------------------------------

    real vdd         = -1.0e300;
    real ron_p       = -1.0e300;
    real ron_n       = -1.0e300;
    real c_drv_ext   = -1.0e300;
    real e_front     = -1.0e300;
    real e_stage     = -1.0e300;
    real p_static    = -1.0e300;
    real duty        = -1.0e300;
    real t_sample    = -1.0e300;
    real t_cmp       = -1.0e300;
    real c_tank_chip = -1.0e300;
    real g_tank_chip = -1.0e300;
    real c_bank_0    = -1.0e300;
    real g_bank_0    = -1.0e300;
    real c_half      = -1.0e300;
    real g_half      = -1.0e300;
    real c_bit [0:4];
    real g_bit [0:4];

    integer harmonics = 500;

    // ----------------------------------------------------------------------
    // Parameter file and command line
    // ----------------------------------------------------------------------

    localparam real UNSET = -1.0e300;

    task automatic take(input string name, input real value);
        if      (name == "vdd")         vdd = value;
        else if (name == "ron_p")       ron_p = value;
        else if (name == "ron_n")       ron_n = value;
        else if (name == "c_drv_ext")   c_drv_ext = value;
        else if (name == "e_front")     e_front = value;
        else if (name == "e_stage")     e_stage = value;
        else if (name == "p_static")    p_static = value;
        else if (name == "duty")        duty = value;
        else if (name == "t_sample")    t_sample = value;
        else if (name == "t_cmp")       t_cmp = value;
        else if (name == "c_tank_chip") c_tank_chip = value;
        else if (name == "g_tank_chip") g_tank_chip = value;
        else if (name == "c_bank_0")    c_bank_0 = value;
        else if (name == "g_bank_0")    g_bank_0 = value;
        else if (name == "c_half")      c_half = value;
        else if (name == "g_half")      g_half = value;
        else if (name == "c_bit0")      c_bit[0] = value;
        else if (name == "c_bit1")      c_bit[1] = value;
        else if (name == "c_bit2")      c_bit[2] = value;
        else if (name == "c_bit3")      c_bit[3] = value;
        else if (name == "c_bit4")      c_bit[4] = value;
        else if (name == "g_bit0")      g_bit[0] = value;
        else if (name == "g_bit1")      g_bit[1] = value;
        else if (name == "g_bit2")      g_bit[2] = value;
        else if (name == "g_bit3")      g_bit[3] = value;
        else if (name == "g_bit4")      g_bit[4] = value;
        // block simulations print these too; the model does not use them
        else if (name != "t_edge" && name != "t_drv")
            $fatal(1, "model: unknown parameter %0s", name);
    endtask

    task automatic require(input string name, input real value);
        if (value == UNSET)
            $fatal(1, "model: the parameter file gives no %0s", name);
    endtask

    task automatic read_parameters(input string path);
        integer fd, count;
        string  name, line;
        real    value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model: cannot open %0s", path);
        while (!$feof(fd)) begin
            count = $fgets(line, fd);
            if (count > 0 && line.substr(0, 0) != "#") begin
                count = $sscanf(line, "%s %g", name, value);
                if (count == 2)
                    take(name, value);
                else if (count > 0)
                    $fatal(1, "model: cannot read line '%0s' of %0s", line, path);
            end
        end
        $fclose(fd);
    endtask

    // Plusargs are read as text and scanned again, because Icarus takes an
    // empty or garbled number as 0 or x with only a warning.
    task automatic override(input string name, inout real value);
        string given, rest;
        real   number;
        if ($value$plusargs({name, "=%s"}, given)) begin
            if ($sscanf(given, "%g%s", number, rest) != 1)
                $fatal(1, "model: +%0s=%0s is not a number", name, given);
            value = number;
        end
    endtask

    task automatic override_count(input string name, inout integer value);
        string  given, rest;
        integer number;
        if ($value$plusargs({name, "=%s"}, given)) begin
            if ($sscanf(given, "%d%s", number, rest) != 1)
                $fatal(1, "model: +%0s=%0s is not a whole number", name, given);
            value = number;
        end
    endtask

    initial begin
        string path;
        for (int k = 0; k < 5; k++) begin
            c_bit[k] = UNSET;
            g_bit[k] = UNSET;
        end
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "model: no +params=FILE");
        read_parameters(path);
        require("vdd",         vdd);
        require("ron_p",       ron_p);
        require("ron_n",       ron_n);
        require("c_drv_ext",   c_drv_ext);
        require("e_front",     e_front);
        require("e_stage",     e_stage);
        require("p_static",    p_static);
        require("duty",        duty);
        require("t_sample",    t_sample);
        require("t_cmp",       t_cmp);
        require("c_tank_chip", c_tank_chip);
        require("g_tank_chip", g_tank_chip);
        require("c_bank_0",    c_bank_0);
        require("g_bank_0",    g_bank_0);
        require("c_half",      c_half);
        require("g_half",      g_half);
        require("c_bit0",      c_bit[0]);
        require("c_bit1",      c_bit[1]);
        require("c_bit2",      c_bit[2]);
        require("c_bit3",      c_bit[3]);
        require("c_bit4",      c_bit[4]);
        require("g_bit0",      g_bit[0]);
        require("g_bit1",      g_bit[1]);
        require("g_bit2",      g_bit[2]);
        require("g_bit3",      g_bit[3]);
        require("g_bit4",      g_bit[4]);

        override("f_carrier", f_carrier);
        override("l1",        l1);
        override("q_coil",    q_coil);
        override("c_tank",    c_tank);
        override_count("traps", traps);
        override("l3",        l3);
        override("c3",        c3);
        override("q3",        q3);
        override("l5",        l5);
        override("c5",        c5);
        override("q5",        q5);
        override("l7",        l7);
        override("c7",        c7);
        override("q7",        q7);
        override("l9",        l9);
        override("c9",        c9);
        override("q9",        q9);
        override("cd",        cd);
        override("l_bond",    l_bond);
        override("r_bond",    r_bond);
        override("c_board",   c_board);
        override("c_vmid",    c_vmid);
        override("vdd",       vdd);
        override_count("harmonics", harmonics);
        if (traps < 0 || traps > 4)
            $fatal(1, "model: traps is %0d, not 0 to 4", traps);
    end

    // ----------------------------------------------------------------------
    // Impedances at complex frequency s
    // ----------------------------------------------------------------------

    typedef logic [511:0] twoport_t;

    function automatic twoport_t abcd(input complex_t a, input complex_t b,
                                      input complex_t c, input complex_t d);
        return {a, b, c, d};
    endfunction

    function automatic twoport_t series(input complex_t z);
        return abcd(cx(1.0, 0.0), z, cx(0.0, 0.0), cx(1.0, 0.0));
    endfunction

    function automatic twoport_t shunt(input complex_t y);
        return abcd(cx(1.0, 0.0), cx(0.0, 0.0), y, cx(1.0, 0.0));
    endfunction

    function automatic twoport_t cascade(input twoport_t m, input twoport_t n);
        complex_t a, b, c, d, e, f, g, h;
        {a, b, c, d} = m;
        {e, f, g, h} = n;
        return abcd(cadd(cmul(a, e), cmul(b, g)), cadd(cmul(a, f), cmul(b, h)),
                    cadd(cmul(c, e), cmul(d, g)), cadd(cmul(c, f), cmul(d, h)));
    endfunction

    function automatic complex_t inductor(input complex_t s, input real l, input real r);
        return cadd(cx(r, 0.0), cscale(s, l));
    endfunction

    function automatic complex_t capacitor(input complex_t s, input real c);
        return cinv(cscale(s, c));
    endfunction

    function automatic real ron();
        return 0.5 * (ron_p + ron_n);
    endfunction

    function automatic real r_coil();
        return 2.0 * PI * f_carrier * l1 / q_coil;
    endfunction

    // Q of each trap inductor is taken at the trap's own resonance.
    function automatic complex_t trap(input complex_t s, input real l, input real c,
                                      input real q);
        return cpar(inductor(s, l, $sqrt(l / c) / q), capacitor(s, c));
    endfunction

    // First traps of the chain 3, 5, 7, 9, in series with nothing between
    function automatic complex_t trap_chain(input complex_t s);
        complex_t z;
        z = cx(0.0, 0.0);
        if (traps > 0) z = cadd(z, trap(s, l3, c3, q3));
        if (traps > 1) z = cadd(z, trap(s, l5, c5, q5));
        if (traps > 2) z = cadd(z, trap(s, l7, c7, q7));
        if (traps > 3) z = cadd(z, trap(s, l9, c9, q9));
        return z;
    endfunction

    function automatic complex_t z_bond(input complex_t s);
        return inductor(s, l_bond, r_bond);
    endfunction

    function automatic complex_t z_coil(input complex_t s);
        return cadd(inductor(s, l1, r_coil()), capacitor(s, c_vmid));
    endfunction

    // DRV source through R_on, chip pad, bond, board, traps and C_D
    function automatic twoport_t drive_path(input complex_t s);
        twoport_t m;
        m = series(cx(ron(), 0.0));
        m = cascade(m, shunt(cscale(s, c_drv_ext)));
        m = cascade(m, series(z_bond(s)));
        m = cascade(m, shunt(cscale(s, c_board)));
        m = cascade(m, series(trap_chain(s)));
        m = cascade(m, series(capacitor(s, cd)));
        return m;
    endfunction

    // Board path alone, as the trim bench divides V_DRV by it
    function automatic complex_t z_path(input complex_t s);
        return cadd(cadd(z_bond(s), trap_chain(s)), capacitor(s, cd));
    endfunction

    function automatic real bank_capacitance(input logic [4:0] code, input logic half_on);
        real c;
        c = c_bank_0 + (half_on ? c_half : 0.0);
        for (int k = 0; k < 5; k++)
            if (code[k])
                c = c + c_bit[k];
        return c;
    endfunction

    function automatic real bank_conductance(input logic [4:0] code, input logic half_on);
        real g;
        g = g_bank_0 + (half_on ? g_half : 0.0);
        for (int k = 0; k < 5; k++)
            if (code[k])
                g = g + g_bit[k];
        return g;
    endfunction

    // Chip TANK node against the board tank node
    function automatic complex_t y_chip(input complex_t s, input logic [4:0] code,
                                        input logic half_on);
        return cadd(cscale(s, c_tank_chip + bank_capacitance(code, half_on)),
                    cx(g_tank_chip + bank_conductance(code, half_on), 0.0));
    endfunction

    function automatic complex_t chip_ratio(input complex_t s, input logic [4:0] code,
                                            input logic half_on);
        complex_t z_chip;
        z_chip = cinv(y_chip(s, code, half_on));
        return cdiv(z_chip, cadd(z_bond(s), z_chip));
    endfunction

    // Board tank node: capacitor, coil to VMID and the chip through its bond
    function automatic complex_t y_tank(input complex_t s, input logic [4:0] code,
                                        input logic half_on);
        return cadd(cadd(cscale(s, c_tank + c_board), cinv(z_coil(s))),
                    cinv(cadd(z_bond(s), cinv(y_chip(s, code, half_on)))));
    endfunction

    // Zero at the natural frequencies of the loaded tank
    function automatic complex_t characteristic(input complex_t s, input logic [4:0] code,
                                                input logic half_on);
        complex_t a, b, c, d;
        {a, b, c, d} = drive_path(s);
        return cadd(a, cmul(b, y_tank(s, code, half_on)));
    endfunction

    // Fourier coefficient k of the 0 to VDD square wave, rising at t = 0
    function automatic complex_t square_wave(input integer k);
        complex_t swing;
        swing = csub(cx(1.0, 0.0), cexp(cx(0.0, -2.0 * PI * k * duty)));
        return cdiv(cscale(swing, vdd), cx(0.0, PI * k));
    endfunction

    // ----------------------------------------------------------------------
    // Carrier phase of a symbol
    // ----------------------------------------------------------------------

    // Quarter periods of lag, Gray coded from (DATA, DATA_Q) in QPSK
    function automatic logic [1:0] phase_step(input logic bit_i, input logic bit_q,
                                              input logic qpsk);
        return qpsk ? {bit_i, bit_i ^ bit_q} : {bit_i, 1'b0};
    endfunction

    // A delay of k quarter periods multiplies the phasor by exp(-j 90k deg).
    // The parts are swapped rather than multiplied by a sine and cosine of
    // PI, so the BPSK drive stays an exact negation.
    function automatic complex_t lag_quarters(input complex_t z, input logic [1:0] k);
        case (k)
            2'd0:    return z;
            2'd1:    return cx(im(z), -re(z));
            2'd2:    return cx(-re(z), -im(z));
            default: return cx(-im(z), re(z));
        endcase
    endfunction

    // ----------------------------------------------------------------------
    // Network at the carrier, once for each bank setting
    // ----------------------------------------------------------------------

    real      omega;
    logic     ready;
    logic [5:0] setting;
    complex_t drive_a, drive_b, drive_c, drive_d;
    complex_t steady_gain;
    complex_t pole;
    complex_t tank_ratio;
    complex_t coil_admittance;
    real      harmonic_power;
    real      high_harmonic_power;
    real      h3_dbc;

    function automatic complex_t find_pole(input logic [4:0] code, input logic half_on);
        complex_t s, step, slope, h;
        s = cx(0.0, omega);
        h = cx(1.0e-7 * omega, 0.0);
        for (int i = 0; i < 60; i++) begin
            slope = cdiv(csub(characteristic(cadd(s, h), code, half_on),
                              characteristic(csub(s, h), code, half_on)),
                         cscale(h, 2.0));
            step = cdiv(characteristic(s, code, half_on), slope);
            s = csub(s, step);
            if (cabs(step) < 1.0e-10 * omega)
                return s;
        end
        $fatal(1, "model: the tank's natural frequency did not converge");
    endfunction

    // Power of harmonics first to last at the DRV source
    function automatic real harmonic_losses(input integer first, input integer last,
                                            input logic [4:0] code, input logic half_on);
        complex_t s, a, b, c, d, z_load, z_in;
        real      total, e_k;
        total = 0.0;
        for (int k = first; k <= last; k++) begin
            s = cx(0.0, k * omega);
            {a, b, c, d} = drive_path(s);
            z_load = cinv(y_tank(s, code, half_on));
            z_in = cdiv(cadd(cmul(a, z_load), b), cadd(cmul(c, z_load), d));
            e_k = cabs(square_wave(k));
            total = total + 0.5 * e_k * e_k * re(cinv(z_in));
        end
        return total;
    endfunction

    // Above the last harmonic only R_on and the chip DRV node remain,
    // because the bond wire isolates the board there.
    function automatic real harmonic_tail();
        real total, tau, x, e_k;
        total = 0.0;
        tau = ron() * c_drv_ext;
        for (int k = harmonics + 1; k <= 40 * harmonics; k++) begin
            x = k * omega * tau;
            e_k = 2.0 * vdd * $sin(PI * k * duty) / (PI * k);
            total = total + 0.5 * e_k * e_k * x * x / (ron() * (1.0 + x * x));
        end
        return total;
    endfunction

    function automatic real third_harmonic(input logic [4:0] code, input logic half_on);
        complex_t s, a, b, c, d, tank_1, tank_3;
        s = cx(0.0, omega);
        {a, b, c, d} = drive_path(s);
        tank_1 = cdiv(square_wave(1), cadd(a, cmul(b, y_tank(s, code, half_on))));
        tank_1 = cdiv(tank_1, z_coil(s));
        s = cx(0.0, 3.0 * omega);
        {a, b, c, d} = drive_path(s);
        tank_3 = cdiv(square_wave(3), cadd(a, cmul(b, y_tank(s, code, half_on))));
        tank_3 = cdiv(tank_3, z_coil(s));
        return 20.0 * $log10(cabs(tank_3) / cabs(tank_1));
    endfunction

    // after a board value is changed at run time
    task automatic rebuild();
        ready = 1'b0;
    endtask

    task automatic prepare(input logic [4:0] code, input logic half_on);
        complex_t s;
        omega = 2.0 * PI * f_carrier;
        s = cx(0.0, omega);
        {drive_a, drive_b, drive_c, drive_d} = drive_path(s);
        steady_gain = cinv(cadd(drive_a, cmul(drive_b, y_tank(s, code, half_on))));
        tank_ratio = chip_ratio(s, code, half_on);
        coil_admittance = cinv(z_coil(s));
        pole = find_pole(code, half_on);

        // The bank is lost in the tank capacitor from the 10th harmonic
        // up, so those are taken once, at the first setting.
        if (!ready)
            high_harmonic_power = harmonic_losses(10, harmonics, code, half_on) + harmonic_tail();
        harmonic_power = harmonic_losses(2, 9, code, half_on) + high_harmonic_power;
        h3_dbc = third_harmonic(code, half_on);
        setting = {half_on, code};
        ready = 1'b1;
    endtask

    // ----------------------------------------------------------------------
    // Steady state at one bank setting
    // ----------------------------------------------------------------------

    // Tank voltage against the drive path's Norton current
    function automatic real steady_phase(input logic [4:0] code, input logic half_on);
        complex_t s, a, b, c, d, e, tank_board, out, source, v_drv, norton;
        s = cx(0.0, 2.0 * PI * f_carrier);
        {a, b, c, d} = drive_path(s);
        e = square_wave(1);
        tank_board = cdiv(e, cadd(a, cmul(b, y_tank(s, code, half_on))));
        out = cdiv(csub(e, cmul(a, tank_board)), b);
        source = cadd(cmul(c, tank_board), cmul(d, out));
        v_drv = csub(e, cscale(source, ron()));
        norton = cdiv(v_drv, z_path(s));
        return wrap_degrees((carg(cmul(tank_board, chip_ratio(s, code, half_on)))
                             - carg(norton)) * 180.0 / PI);
    endfunction

    function automatic real steady_coil_pp(input logic [4:0] code, input logic half_on);
        complex_t s, a, b, c, d, tank_board;
        s = cx(0.0, 2.0 * PI * f_carrier);
        {a, b, c, d} = drive_path(s);
        tank_board = cdiv(square_wave(1), cadd(a, cmul(b, y_tank(s, code, half_on))));
        return 2.0e3 * cabs(cdiv(tank_board, z_coil(s)));
    endfunction

    function automatic integer best_code(input logic half_on);
        integer best;
        best = 0;
        for (int code = 1; code < 32; code++)
            if ($abs(steady_phase(code[4:0], half_on)) < $abs(steady_phase(best[4:0], half_on)))
                best = code;
        return best;
    endfunction

    // ----------------------------------------------------------------------
    // Carrier period by carrier period
    // ----------------------------------------------------------------------

    // Envelope of the board tank node, relative to the carrier. It settles
    // toward the steady state of the present drive phasor through the
    // tank's own natural frequency.
    complex_t envelope = 128'b0;

    real    coil_pp_ma;
    real    coil_phase_deg;
    real    tank_amplitude;
    real    power_w;
    real    energy_j;
    integer periods;

    initial begin
        ready    = 1'b0;
        pd       = 1'b0;
        energy_j = 0.0;
        periods  = 0;
    end

    always @(posedge ph) begin : step
        complex_t drive, target, decay, rate, mean, sample, out, source;
        real      period, level;

        if (!ready || setting != {half, bank})
            prepare(bank, half);

        period = 1.0 / f_carrier;
        drive = tx_en ? lag_quarters(square_wave(1), phase_step(data, data_q, qpsk_en))
                      : cx(0.0, 0.0);
        target = cmul(steady_gain, drive);
        rate = csub(pole, cx(0.0, omega));
        decay = cexp(cscale(rate, period));

        // period average of the settling envelope
        mean = cadd(target, cmul(csub(envelope, target),
                                 cdiv(csub(decay, cx(1.0, 0.0)), cscale(rate, period))));

        // comparator input at the sampling instant, one comparator delay back
        sample = cadd(target, cmul(csub(envelope, target), cexp(cscale(rate, t_sample))));
        sample = cmul(sample, tank_ratio);
        level = re(cmul(sample, cx($cos(omega * (t_sample - t_cmp)),
                                   $sin(omega * (t_sample - t_cmp)))));
        pd <= #(t_sample * 1.0e9) (bias_en && level > 0.0);

        // supply power: fundamental drive, harmonics, logic and static
        out = cdiv(csub(drive, cmul(drive_a, mean)), drive_b);
        source = cadd(cmul(drive_c, mean), cmul(drive_d, out));
        power_w = 0.5 * re(cmul(drive, conj(source))) + p_static;
        if (tx_en)
            power_w = power_w + harmonic_power + (e_front + e_stage) * f_carrier;

        coil_pp_ma = 2.0e3 * cabs(cmul(mean, coil_admittance));
        coil_phase_deg = carg(cmul(mean, coil_admittance)) * 180.0 / PI;
        tank_amplitude = cabs(cmul(mean, tank_ratio));
        energy_j = energy_j + power_w * period;
        periods = periods + 1;

        envelope = cadd(target, cmul(csub(envelope, target), decay));
    end

endmodule
