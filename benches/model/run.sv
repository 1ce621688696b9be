//==============================================================================
// run.sv   Model run of the model bench
//==============================================================================
// Prints "name = value" lines for scripts/modelbench.tcl.

`timescale 1ns/1ps

module model_run #(
    parameter real rm        = 8800.0,
    parameter real q         = 200.0,
    parameter real i0        = 0.1e-6,
    parameter real vset      = 0.3,
    parameter real ten_ns    = 100.0,    // en rises with the supply ramp
    parameter real tstop_ns  = 32000.0,
    parameter real sample_ns = 10.0,
    parameter real after_ns  = 0.0,      // if above 0, stop this long after 90%
    parameter real coarse_ns = 1000.0,
    parameter bit  clock_on  = 1'b1,
    parameter      params    = "",
    parameter      trace     = ""        // file for the envelope, if named
);
    logic en   = 1'b0;
    real  vamp = vset;
    real  vdrive;
    wire  clk, ready;

    phasetia #(.rm(rm), .q(q), .i0(i0), .coarse_ns(coarse_ns),
               .clock_on(clock_on), .params(params)) dut (
        .en     (en),
        .vamp   (vamp),
        .clk    (clk),
        .ready  (ready),
        .vdrive (vdrive)
    );

    real ready_at = -1.0;
    always @(posedge ready) if (ready_at < 0.0) ready_at = $realtime;

    //--------------------------------------------------------------------------
    // Envelope record
    //--------------------------------------------------------------------------
    real times  [$];
    real values [$];
    real ppms   [$];
    real final_a, sum, t90, settle, fsettle, peak, stop_ns;
    int  count, unknown;

    initial begin
        string path;
        int    channel;
        unknown = 0;
        #(ten_ns) en = 1'b1;
        stop_ns = tstop_ns;
        while ($realtime < stop_ns) begin
            #(sample_ns);
            times.push_back($realtime);
            values.push_back(vdrive);
            ppms.push_back(dut.ppm);
            if ($isunknown(ready) || $isunknown(clk)) unknown++;
            if (after_ns > 0.0 && stop_ns == tstop_ns && dut.a_reg > 0.0
                && vdrive > 0.9 * dut.a_reg)
                stop_ns = $realtime + after_ns;
            if (stop_ns > tstop_ns) stop_ns = tstop_ns;
        end

        path = trace;
        if (path.len() > 0) begin
            channel = $fopen(path, "w");
            for (int k = 0; k < times.size(); k++)
                $fdisplay(channel, "%.6e %.6e", times[k] * 1e-9, values[k]);
            $fclose(channel);
        end

        // final amplitude over the last microsecond or ten samples, then the
        // last times the envelope lay outside 90% and outside 1% of it
        sum   = 0.0;
        count = 0;
        for (int k = 0; k < times.size(); k++)
            if (times[k] > stop_ns - (sample_ns > 100.0 ? 10.0 * sample_ns : 1000.0)) begin
                sum += values[k];
                count++;
            end
        final_a = sum / count;
        t90    = 0.0;
        settle = 0.0;
        fsettle = 0.0;
        peak   = 0.0;
        for (int k = 0; k < times.size(); k++) begin
            if (values[k] < 0.9 * final_a) t90 = times[k];
            if (values[k] < 0.99 * final_a || values[k] > 1.01 * final_a) settle = times[k];
            if (ppms[k] - dut.ppm > 0.01 || dut.ppm - ppms[k] > 0.01) fsettle = times[k];
            if (values[k] > peak) peak = values[k];
        end

        $display("model_vpk = %.6g", final_a);
        $display("model_peak = %.6g", peak);
        $display("model_t90_s = %.6g", (t90 - ten_ns) * 1e-9);
        $display("model_settle_s = %.6g", (settle - ten_ns) * 1e-9);
        $display("model_ppm = %.6g", dut.ppm);
        // last time the frequency lay 0.01 ppm or more from its final value
        $display("model_fsettle_s = %.6g", (fsettle - ten_ns) * 1e-9);
        $display("model_stop_s = %.6g", (stop_ns - ten_ns) * 1e-9);
        $display("model_ready_s = %.6g", ready_at < 0.0 ? -1.0 : (ready_at - ten_ns) * 1e-9);
        $display("model_pn1k_dbc = %.6g", dut.pn_dbc(1000.0));
        $display("model_pull_ppm = %.6g", dut.pulling_ppm(889539.0));
        $display("model_p_mw = %.6g", dut.power_mw());
        $display("model_unknown = %0d", unknown);
        $finish;
    end
endmodule
