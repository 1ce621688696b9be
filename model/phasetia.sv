//==============================================================================
// phasetia.sv   Real-number model of the sustaining amplifier
//==============================================================================
// The loop is modelled by its envelope. The motional current im (peak) of a
// series resonator with inductance lm = q rm / w0 grows or decays as
//
//     2 lm d(im)/dt = (zt(vctrl) cos(phi(vctrl)) - rm - rin - rout) im
//
// and the drive amplitude is vdrive = (zt - rout) im. The detector's hold
// follows vdrive through its table and pole, the integrator moves vctrl by
// -kint (hold - rep(vamp)), and the clock runs at
//
//     f = f0 (1 + phi / (2 q) + kappa x^2)
//
// with x the displacement against the resonator's reference. Every table and
// constant below is replaced by the model bench's block runs at its corner;
// the values written here are those of the typical corner.

`timescale 1ns/1ps

module phasetia #(
    parameter real rm      = 8800.0,     // motional resistance, Ohm
    parameter real q       = 200.0,      // quality factor
    parameter real i0      = 0.1e-6,     // motional current when en rises, A peak
    parameter real step_ns   = 5.0,      // envelope time step
    parameter real coarse_ns = 1000.0,   // step while the envelope alone moves
    parameter bit  clock_on  = 1'b1,     // 0 holds clk low in long envelope runs
    parameter      params  = ""          // parameter file of the model bench
) (
    input  wire en,
    input  real vamp,                    // requested amplitude, V peak differential
    output wire clk,
    output wire ready,
    output real vdrive                   // drive amplitude, V peak differential
);

    //--------------------------------------------------------------------------
    // Resonator
    //--------------------------------------------------------------------------
    localparam real PI    = 3.141592653589793;
    localparam real F0    = 17.93e6;
    localparam real W0    = 2.0 * PI * F0;
    localparam real KAPPA = 0.56e-6;     // hardening at 100 mV on 8.8 kOhm
    localparam real KT    = 1.380649e-23 * 300.15;

    real lm;
    real qref;

    //--------------------------------------------------------------------------
    // Block parameters, from the model bench at tt until the file is read
    //--------------------------------------------------------------------------
    localparam int NMAX = 64;

    real vdd      = 1.8;                 // supply, V
    real rin      = 95.0;                // differential input resistance, Ohm
    real rout     = 445.0;               // differential output resistance, Ohm
    real t_bias   = 68e-9;               // en to bias_ok, s
    real v_park   = 1.285;               // vctrl while en_int is low, V
    real tau_det  = 9.1e-9;              // detector hold pole, s
    real kint     = 1.055e6;             // integrator gm / C, 1/s
    real krep     = 0.418;               // replica slope against vamp, V/V
    real ok_rise  = 0.882;               // amp_ok thresholds against the
    real ok_fall  = 0.746;               //   regulated amplitude
    real a_clk    = 0.02;                // clkbuf threshold, V peak
    real a_max    = 1.014;               // largest drive amplitude, V peak
    real in_op    = 5.59e-12;            // input noise at operating gain, A/rtHz
    real idd      = 1.47e-3;             // supply current, A

    int  n_zt     = 0;
    real zt_v   [NMAX];                  // vctrl, V
    real zt_db  [NMAX];                  // transimpedance, dBOhm
    real zt_deg [NMAX];                  // phase, deg

    int  n_hold   = 0;
    real hold_a [NMAX];                  // drive amplitude, V peak
    real hold_v [NMAX];                  // hold less replica at vamp = 0.3 V, V

    //--------------------------------------------------------------------------
    // Tables
    //--------------------------------------------------------------------------
    localparam int ZT_DB  = 0;
    localparam int ZT_DEG = 1;
    localparam int HOLD   = 2;

    function automatic real lookup(input int which, input real x);
        int  n, k;
        real x0, x1, y0, y1;
        n = (which == HOLD) ? n_hold : n_zt;
        if (n == 0) return 0.0;
        for (k = 1; k < n - 1; k++)
            if (x <= ((which == HOLD) ? hold_a[k] : zt_v[k])) break;
        if (n == 1) k = 1;
        x0 = (which == HOLD) ? hold_a[k - 1] : zt_v[k - 1];
        x1 = (which == HOLD) ? hold_a[k]     : zt_v[k];
        case (which)
            ZT_DB:   begin y0 = zt_db[k - 1];  y1 = zt_db[k];  end
            ZT_DEG:  begin y0 = zt_deg[k - 1]; y1 = zt_deg[k]; end
            default: begin y0 = hold_v[k - 1]; y1 = hold_v[k]; end
        endcase
        // straight beyond either end
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    endfunction

    function automatic real zt_ohm(input real v);
        return 10.0 ** (lookup(ZT_DB, v) / 20.0);
    endfunction

    function automatic real phi_rad(input real v);
        return lookup(ZT_DEG, v) * PI / 180.0;
    endfunction

    // hold less replica: detector table plus the replica's move with vamp
    function automatic real detector(input real a, input real reference);
        return lookup(HOLD, a) - krep * (reference - 0.3);
    endfunction

    // amplitude at which the detector balances the replica
    function automatic real balance(input real reference);
        real low, high, middle;
        int  k;
        low  = 0.0;
        high = 1.0;
        for (k = 0; k < 40; k++) begin
            middle = (low + high) / 2.0;
            if (detector(middle, reference) > 0.0) high = middle;
            else low = middle;
        end
        return (low + high) / 2.0;
    endfunction

    //--------------------------------------------------------------------------
    // Parameter file: "name value", "zt VCTRL DB DEG", "hold AMPLITUDE VOLTS"
    //--------------------------------------------------------------------------
    task automatic read_params(input string path);
        int    fd, count;
        string name;
        real   a, b, c;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "phasetia model: cannot open %s", path);
        n_zt   = 0;
        n_hold = 0;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s", name);
            if (count != 1) break;
            if (name == "zt") begin
                count = $fscanf(fd, "%f %f %f", a, b, c);
                if (count != 3 || n_zt == NMAX) $fatal(1, "phasetia model: bad zt line in %s", path);
                zt_v[n_zt] = a; zt_db[n_zt] = b; zt_deg[n_zt] = c;
                n_zt++;
            end else if (name == "hold") begin
                count = $fscanf(fd, "%f %f", a, b);
                if (count != 2 || n_hold == NMAX) $fatal(1, "phasetia model: bad hold line in %s", path);
                hold_a[n_hold] = a; hold_v[n_hold] = b;
                n_hold++;
            end else begin
                count = $fscanf(fd, "%f", a);
                if (count != 1) $fatal(1, "phasetia model: no value for %s in %s", name, path);
                if      (name == "vdd")     vdd     = a;
                else if (name == "rin")     rin     = a;
                else if (name == "rout")    rout    = a;
                else if (name == "t_bias")  t_bias  = a;
                else if (name == "v_park")  v_park  = a;
                else if (name == "tau_det") tau_det = a;
                else if (name == "kint")    kint    = a;
                else if (name == "krep")    krep    = a;
                else if (name == "ok_rise") ok_rise = a;
                else if (name == "ok_fall") ok_fall = a;
                else if (name == "a_clk")   a_clk   = a;
                else if (name == "a_max")   a_max   = a;
                else if (name == "in_op")   in_op   = a;
                else if (name == "idd")     idd     = a;
                else $fatal(1, "phasetia model: unknown parameter %s in %s", name, path);
            end
        end
        $fclose(fd);
        if (n_zt < 2 || n_hold < 2) $fatal(1, "phasetia model: %s lacks the zt or hold table", path);
    endtask

    // tables of the model bench at tt, schematic
    task automatic typical_tables();
        n_zt = 37;
        zt_v[0] = 0; zt_db[0] = 73.2574; zt_deg[0] = -2.62046;
        zt_v[1] = 0.05; zt_db[1] = 73.2574; zt_deg[1] = -2.62046;
        zt_v[2] = 0.1; zt_db[2] = 73.2574; zt_deg[2] = -2.62046;
        zt_v[3] = 0.15; zt_db[3] = 73.2574; zt_deg[3] = -2.62045;
        zt_v[4] = 0.2; zt_db[4] = 73.2574; zt_deg[4] = -2.62044;
        zt_v[5] = 0.25; zt_db[5] = 73.2641; zt_deg[5] = -2.70691;
        zt_v[6] = 0.3; zt_db[6] = 73.2641; zt_deg[6] = -2.70664;
        zt_v[7] = 0.35; zt_db[7] = 73.2575; zt_deg[7] = -2.61924;
        zt_v[8] = 0.4; zt_db[8] = 73.2575; zt_deg[8] = -2.61708;
        zt_v[9] = 0.45; zt_db[9] = 73.2643; zt_deg[9] = -2.6991;
        zt_v[10] = 0.5; zt_db[10] = 73.2647; zt_deg[10] = -2.6906;
        zt_v[11] = 0.55; zt_db[11] = 73.2777; zt_deg[11] = -2.68325;
        zt_v[12] = 0.6; zt_db[12] = 73.5762; zt_deg[12] = -2.75752;
        zt_v[13] = 0.65; zt_db[13] = 75.1989; zt_deg[13] = -3.62;
        zt_v[14] = 0.7; zt_db[14] = 77.4124; zt_deg[14] = -4.56533;
        zt_v[15] = 0.75; zt_db[15] = 79.1982; zt_deg[15] = -5.14875;
        zt_v[16] = 0.8; zt_db[16] = 81.338; zt_deg[16] = -5.73204;
        zt_v[17] = 0.85; zt_db[17] = 86.159; zt_deg[17] = -6.75581;
        zt_v[18] = 0.9; zt_db[18] = 92.1408; zt_deg[18] = -7.54182;
        zt_v[19] = 0.95; zt_db[19] = 96.9948; zt_deg[19] = -7.98458;
        zt_v[20] = 1; zt_db[20] = 98.6512; zt_deg[20] = -8.12238;
        zt_v[21] = 1.05; zt_db[21] = 99.1939; zt_deg[21] = -8.16757;
        zt_v[22] = 1.1; zt_db[22] = 99.4251; zt_deg[22] = -8.18691;
        zt_v[23] = 1.15; zt_db[23] = 99.5368; zt_deg[23] = -8.19627;
        zt_v[24] = 1.2; zt_db[24] = 99.5956; zt_deg[24] = -8.20122;
        zt_v[25] = 1.25; zt_db[25] = 99.6304; zt_deg[25] = -8.20414;
        zt_v[26] = 1.3; zt_db[26] = 99.6596; zt_deg[26] = -8.29305;
        zt_v[27] = 1.35; zt_db[27] = 99.6694; zt_deg[27] = -8.20742;
        zt_v[28] = 1.4; zt_db[28] = 99.688; zt_deg[28] = -8.29546;
        zt_v[29] = 1.45; zt_db[29] = 99.6912; zt_deg[29] = -8.20925;
        zt_v[30] = 1.5; zt_db[30] = 99.6989; zt_deg[30] = -8.2099;
        zt_v[31] = 1.55; zt_db[31] = 99.7053; zt_deg[31] = -8.21043;
        zt_v[32] = 1.6; zt_db[32] = 99.7102; zt_deg[32] = -8.21085;
        zt_v[33] = 1.65; zt_db[33] = 99.7136; zt_deg[33] = -8.21114;
        zt_v[34] = 1.7; zt_db[34] = 99.7157; zt_deg[34] = -8.21131;
        zt_v[35] = 1.75; zt_db[35] = 99.7234; zt_deg[35] = -8.29842;
        zt_v[36] = 1.8; zt_db[36] = 99.7178; zt_deg[36] = -8.21149;
        n_hold = 9;
        hold_a[0] = 0; hold_v[0] = -0.0809483;
        hold_a[1] = 0.1; hold_v[1] = -0.0678261;
        hold_a[2] = 0.2; hold_v[2] = -0.0383103;
        hold_a[3] = 0.25; hold_v[3] = -0.0211695;
        hold_a[4] = 0.3; hold_v[4] = -0.003296;
        hold_a[5] = 0.35; hold_v[5] = 0.0151404;
        hold_a[6] = 0.4; hold_v[6] = 0.0340051;
        hold_a[7] = 0.5; hold_v[7] = 0.0726061;
        hold_a[8] = 0.6; hold_v[8] = 0.112128;
    endtask

    initial begin
        string path;
        path = params;
        typical_tables();
        if (path.len() > 0) read_params(path);
        lm   = q * rm / W0;
        qref = 0.1 / 8.8e3 / W0 * $sqrt(8.8e3 / rm);
    end

    //--------------------------------------------------------------------------
    // Enable and bias
    //--------------------------------------------------------------------------
    logic bias_ok = 1'b0;
    logic en_int;
    logic amp_ok  = 1'b0;

    // bias_ok t_bias after en is high, whether en rose or was high from the
    // start, and low as soon as en falls
    always begin : bias_timer
        wait (en === 1'b1);
        fork : bias_start
            #(t_bias * 1e9) bias_ok = 1'b1;
            wait (en !== 1'b1);
        join_any
        disable bias_start;
        wait (en !== 1'b1);
        bias_ok = 1'b0;
    end
    assign en_int = en & bias_ok;

    //--------------------------------------------------------------------------
    // Envelope, detector and integrator
    //--------------------------------------------------------------------------
    real im     = 0.0;                   // motional current, A peak
    real vctrl  = 0.0;
    real hold   = 0.0;                   // detector hold less replica, lagged
    real a_reg  = 0.0;                   // regulated amplitude, V peak
    real freq   = F0;
    real ppm    = 0.0;                   // frequency offset from f0
    real vamp_seen = -1.0;
    real hold_rise, hold_fall;           // amp_ok thresholds on the hold
    real zt, phi, growth, slope, lag, dt;
    real quiet  = 0.0;                   // time the hold has stayed balanced, s
    bit  coarse = 1'b0;
    bit  pinned = 1'b0;

    // vctrl at which the drive balances the detector for motional current i,
    // searched near the present vctrl first
    function automatic real vctrl_balanced(input real i, input real guess);
        real low, high, middle;
        int  steps;
        low   = guess - 0.02;
        high  = guess + 0.02;
        steps = 12;
        if (low < 0.0 || high > vdd
            || detector((zt_ohm(low) - rout) * i, vamp) > 0.0
            || detector((zt_ohm(high) - rout) * i, vamp) < 0.0) begin
            low   = 0.0;
            high  = vdd;
            steps = 30;
        end
        for (int k = 0; k < steps; k++) begin
            middle = (low + high) / 2.0;
            if (detector((zt_ohm(middle) - rout) * i, vamp) > 0.0) high = middle;
            else low = middle;
        end
        return (low + high) / 2.0;
    endfunction

    initial begin
        vdrive = 0.0;
        #0;
        im    = i0;
        vctrl = v_park;
        forever begin
            // At high q the envelope is many decades slower than the gain
            // control. The model then takes coarse steps while the integrator
            // is pinned at a rail (at the top during growth), or while the
            // detector has stayed balanced, and then holds vctrl where the
            // detector balances.
            pinned = (vctrl >= vdd - 1e-3 && -kint * hold >= 0.0)
                     || (vctrl <= 1e-3 && -kint * hold <= 0.0);
            coarse = en_int && q >= 1e4 && (pinned || quiet > 2e-6);
            dt = coarse ? coarse_ns : step_ns;
            #(dt);
            if (coarse && quiet > 2e-6) vctrl = vctrl_balanced(im, vctrl);

            // loop gain at the present vctrl, none while disabled
            zt  = en_int ? zt_ohm(vctrl) : 0.0;
            phi = en_int ? phi_rad(vctrl) : 0.0;

            // the output stage clips at a_max, which caps the loop gain
            if ((zt - rout) * im > a_max) zt = a_max / im + rout;

            // envelope of the motional current, exact over one step
            growth = (zt * $cos(phi) - rm - rin - rout) / (2.0 * lm);
            im     = im * $exp(growth * dt * 1e-9);
            vdrive = en_int ? (zt - rout) * im : 0.0;

            // detector pole
            lag  = 1.0 - $exp(-dt * 1e-9 / tau_det);
            hold = hold + (detector(vdrive, vamp) - hold) * lag;
            if (en_int && hold < 0.5e-3 && hold > -0.5e-3) quiet = quiet + dt * 1e-9;
            else quiet = 0.0;

            // integrator, parked while disabled
            if (!en_int) begin
                vctrl = v_park;
            end else if (!coarse) begin
                slope = -kint * hold;
                vctrl = vctrl + slope * dt * 1e-9;
                if (vctrl < 0.0) vctrl = 0.0;
                if (vctrl > vdd) vctrl = vdd;
            end

            // amp_ok comparator with hysteresis on the detector's reading
            if (vamp != vamp_seen) begin
                vamp_seen = vamp;
                a_reg     = balance(vamp);
                hold_rise = detector(ok_rise * a_reg, vamp);
                hold_fall = detector(ok_fall * a_reg, vamp);
            end
            if (!en_int)
                amp_ok = 1'b0;
            else if (hold > hold_rise)
                amp_ok = 1'b1;
            else if (hold < hold_fall)
                amp_ok = 1'b0;

            // pulling by the loop phase and hardening by the displacement
            ppm  = 1e6 * (phi / (2.0 * q) + KAPPA * (im / W0 / qref) ** 2);
            freq = F0 * (1.0 + ppm * 1e-6);
        end
    end

    //--------------------------------------------------------------------------
    // Clock: edges placed from the running phase, so the mean frequency is
    // exact even though each edge falls on the 1 ps grid
    //--------------------------------------------------------------------------
    logic clock = 1'b0;
    real  edge_time = 0.0;

    initial begin
        forever begin
            if (clock_on && en_int && vdrive > a_clk) begin
                if (edge_time < $realtime) edge_time = $realtime;
                edge_time = edge_time + 0.5e9 / freq;
                #(edge_time - $realtime) clock = ~clock;
            end else begin
                clock = 1'b0;
                @(en_int or vdrive);
            end
        end
    end
    assign clk = clock;

    //--------------------------------------------------------------------------
    // Ready logic
    //--------------------------------------------------------------------------
    // The logic's inputs are unknown for the first picosecond, and ready is
    // held low for two, so that the asynchronous clear has an edge at
    // power-up. A clear that is low from time 0 leaves the flops unknown in
    // simulation until clk runs, while the real clear holds them reset.
    logic powered  = 1'b0;
    logic ready_on = 1'b0;
    logic ready_logic;
    initial begin
        #0.001 powered  = 1'b1;
        #0.001 ready_on = 1'b1;
    end

    phasetia_ctrl u_ctrl (
        .clk    (clk),
        .en_int (powered ? en_int : 1'bx),
        .amp_ok (powered ? amp_ok : 1'bx),
        .ready  (ready_logic)
    );
    assign ready = ready_on & ready_logic;

    //--------------------------------------------------------------------------
    // Estimates for the model bench
    //--------------------------------------------------------------------------
    // Phase noise by Leeson's expression, from the amplifier's input noise at
    // the operating gain and the resonator's own noise, at the loaded Q. It is
    // an estimate: ngspice has no periodic noise analysis.
    function automatic real pn_dbc(input real offset);
        real q_loaded, i_rms, noise, corner;
        q_loaded = q * rm / (rm + rin + rout);
        i_rms    = vdrive / (zt_ohm(vctrl) - rout) / $sqrt(2.0);
        noise    = in_op * in_op + 4.0 * KT / rm;
        corner   = F0 / (2.0 * q_loaded * offset);
        return 10.0 * $log10(noise / (2.0 * i_rms * i_rms) * (1.0 + corner * corner));
    endfunction

    // pulling by the loop phase at the present gain, for any q
    function automatic real pulling_ppm(input real q_full);
        return 1e6 * phi_rad(vctrl) / (2.0 * q_full);
    endfunction

    function automatic real power_mw();
        return 1e3 * vdd * idd;
    endfunction

endmodule
