//==============================================================================
// phasetia.sv   Real-number model of the sustaining amplifier
//==============================================================================
// The loop is modelled by its envelope. The amplifier, with the pads, the
// electrode and feedthrough capacitance, presents the loop impedance zl to
// the motional branch (the drive-to-sense voltage per unit of motional
// current). The motional current im (peak) of a series resonator with
// inductance lm = q rm / w0 grows or decays as
//
//     2 lm d(im)/dt = (Re zl(vctrl) - rm) im
//
// and the drive amplitude is vdrive = |zd| im, zd being the drive voltage
// per unit of motional current in the same measurement. The detector's hold
// follows vdrive through its table and pole, the integrator moves vctrl by
// -kint (hold - rep(vamp)), and the branch's reactance balances Im zl, so
// the clock runs at
//
//     f = f0 (1 + Im zl / (2 q rm) + kappa x^2)
//
// with x the displacement against the resonator's reference. Every table and
// constant is replaced by the model bench's block runs at its corner; the
// built-in values come from phasetia_defaults.svh, which the model bench's
// generator writes from its run at the typical corner.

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

    real vdd;                            // supply, V
    real rin;                            // differential input resistance, Ohm
    real rout;                           // differential output resistance, Ohm
    real t_bias;                         // en to bias_ok, s
    real v_park;                         // vctrl while en_int is low, V
    real tau_det;                        // detector hold pole, s
    real kint;                           // integrator gm / C, 1/s
    real krep;                           // replica slope against vamp, V/V
    real ok_rise;                        // amp_ok thresholds against the
    real ok_fall;                        //   regulated amplitude
    real a_clk;                          // clkbuf threshold, V peak
    real a_max;                          // largest drive amplitude, V peak
    real in_op;                          // input noise at operating gain, A/rtHz
    real idd;                            // supply current, A

    int  n_drive  = 0;
    real drive_v   [NMAX];               // vctrl, V
    real drive_db  [NMAX];               // drive per motional current, dBOhm
    real drive_deg [NMAX];               // its phase, deg

    int  n_loop   = 0;
    real loop_v  [NMAX];                 // vctrl, V
    real loop_re [NMAX];                 // loop impedance, Ohm
    real loop_im [NMAX];

    int  n_hold   = 0;
    real hold_a [NMAX];                  // drive amplitude, V peak
    real hold_v [NMAX];                  // hold less replica at vamp = 0.3 V, V

    `include "phasetia_defaults.svh"

    //--------------------------------------------------------------------------
    // Tables
    //--------------------------------------------------------------------------
    localparam int DRIVE_DB  = 0;
    localparam int DRIVE_DEG = 1;
    localparam int HOLD    = 2;
    localparam int LOOP_RE = 3;
    localparam int LOOP_IM = 4;

    function automatic real grid(input int which, input int k);
        case (which)
            HOLD:             return hold_a[k];
            LOOP_RE, LOOP_IM: return loop_v[k];
            default:          return drive_v[k];
        endcase
    endfunction

    function automatic real column(input int which, input int k);
        case (which)
            DRIVE_DB:  return drive_db[k];
            DRIVE_DEG: return drive_deg[k];
            HOLD:    return hold_v[k];
            LOOP_RE: return loop_re[k];
            default: return loop_im[k];
        endcase
    endfunction

    function automatic real lookup(input int which, input real x);
        int  n, k;
        real x0, x1;
        case (which)
            HOLD:             n = n_hold;
            LOOP_RE, LOOP_IM: n = n_loop;
            default:          n = n_drive;
        endcase
        if (n == 0) return 0.0;
        for (k = 1; k < n - 1; k++)
            if (x <= grid(which, k)) break;
        if (n == 1) k = 1;
        x0 = grid(which, k - 1);
        x1 = grid(which, k);
        // straight beyond either end
        return column(which, k - 1)
               + (column(which, k) - column(which, k - 1)) * (x - x0) / (x1 - x0);
    endfunction

    function automatic real drive_ohm(input real v);
        return 10.0 ** (lookup(DRIVE_DB, v) / 20.0);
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
    // Parameter file: "name value", "drive VCTRL DB DEG", "loop VCTRL RE IM",
    // "hold AMPLITUDE VOLTS"
    //--------------------------------------------------------------------------
    task automatic read_params(input string path);
        int    fd, count;
        string name;
        real   a, b, c;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "phasetia model: cannot open %s", path);
        n_drive = 0;
        n_loop = 0;
        n_hold = 0;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%s", name);
            if (count != 1) break;
            if (name == "drive") begin
                count = $fscanf(fd, "%f %f %f", a, b, c);
                if (count != 3 || n_drive == NMAX) $fatal(1, "phasetia model: bad drive line in %s", path);
                drive_v[n_drive] = a; drive_db[n_drive] = b; drive_deg[n_drive] = c;
                n_drive++;
            end else if (name == "loop") begin
                count = $fscanf(fd, "%f %f %f", a, b, c);
                if (count != 3 || n_loop == NMAX) $fatal(1, "phasetia model: bad loop line in %s", path);
                loop_v[n_loop] = a; loop_re[n_loop] = b; loop_im[n_loop] = c;
                n_loop++;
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
        if (n_drive < 2 || n_loop < 2 || n_hold < 2)
            $fatal(1, "phasetia model: %s lacks the drive, loop or hold table", path);
    endtask

    initial begin
        string path;
        path = params;
        typical_params();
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
    real zd, loop_r, loop_x, growth, slope, lag, dt;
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
            || detector(drive_ohm(low) * i, vamp) > 0.0
            || detector(drive_ohm(high) * i, vamp) < 0.0) begin
            low   = 0.0;
            high  = vdd;
            steps = 30;
        end
        for (int k = 0; k < steps; k++) begin
            middle = (low + high) / 2.0;
            if (detector(drive_ohm(middle) * i, vamp) > 0.0) high = middle;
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
            zd     = en_int ? drive_ohm(vctrl) : 0.0;
            loop_r = en_int ? lookup(LOOP_RE, vctrl) : 0.0;
            loop_x = en_int ? lookup(LOOP_IM, vctrl) : 0.0;

            // the output stage clips at a_max, which caps the loop gain
            if (zd * im > a_max) begin
                loop_r = loop_r * (a_max / im) / zd;
                zd     = a_max / im;
            end

            // envelope of the motional current, exact over one step
            growth = (loop_r - rm) / (2.0 * lm);
            im     = im * $exp(growth * dt * 1e-9);
            vdrive = en_int ? zd * im : 0.0;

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

            // pulling by the loop reactance and hardening by the displacement
            ppm  = 1e6 * (loop_x / (2.0 * q * rm) + KAPPA * (im / W0 / qref) ** 2);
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
        i_rms    = vdrive / drive_ohm(vctrl) / $sqrt(2.0);
        noise    = in_op * in_op + 4.0 * KT / rm;
        corner   = F0 / (2.0 * q_loaded * offset);
        return 10.0 * $log10(noise / (2.0 * i_rms * i_rms) * (1.0 + corner * corner));
    endfunction

    // pulling by the loop reactance at the present gain, for any q
    function automatic real pulling_ppm(input real q_full);
        return 1e6 * lookup(LOOP_IM, vctrl) / (2.0 * q_full * rm);
    endfunction

    function automatic real power_mw();
        return 1e3 * vdd * idd;
    endfunction

endmodule
