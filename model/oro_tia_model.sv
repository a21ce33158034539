// Real-number model of the 1 MHz beat at oro_tia's out against the trim code.
`timescale 1ns / 1ps

module oro_tia_model #(
    parameter PARAMETERS = "model.params",
    parameter real   SETTLE_NS = 2000.0  // trim settling; the tail servo is far slower than the tones
) (
    input  logic [4:0] trim,
    output real        beat_re,           // V
    output real        beat_im            // V
);

    localparam int MAX_DEVICES = 40;
    localparam int BITS = 5;

    // PARAMETERS
    real amplitude;                       // A, each tone
    real q1a_vbe;                         // V, operating point
    real tail_re [2], tail_im [2];        // V per A of tone, code 0
    real zt_re [2], zt_im [2];            // tail's own impedance, V per A
    real bit_re [BITS][2], bit_im [BITS][2];  // S, admittance each trim bit adds to the tail
    int  devices;
    real g2 [MAX_DEVICES];                // A/V^2, beat current per squared terminal Vbe
    real gt [MAX_DEVICES];                // S, tone current per terminal Vbe
    real beta2 [MAX_DEVICES];             // collector over base beat current
    real vbe_re [MAX_DEVICES][2], vbe_im [MAX_DEVICES][2];
    real vce_re [MAX_DEVICES][2], vce_im [MAX_DEVICES][2];
    real zbe_re [MAX_DEVICES][2], zbe_im [MAX_DEVICES][2];
    real zce_re [MAX_DEVICES][2], zce_im [MAX_DEVICES][2];
    real toc_re [MAX_DEVICES], toc_im [MAX_DEVICES];  // V at out per A of collector beat
    real tob_re [MAX_DEVICES], tob_im [MAX_DEVICES];  // per A of base beat
    real toh_re [MAX_DEVICES], toh_im [MAX_DEVICES];  // per W of heat in the device

    // READER
    int file;

    function automatic real field(input string name);
        string key;
        real value;
        int count;
        count = $fscanf(file, "%s %f\n", key, value);
        if (count != 2 || key != name)
            $fatal(1, "%s: expected %s, read '%s' (%0d fields)", PARAMETERS, name, key, count);
        return value;
    endfunction

    task automatic read_parameters;
        file = $fopen(PARAMETERS, "r");
        if (file == 0) $fatal(1, "cannot open %s", PARAMETERS);
        amplitude = field("amplitude");
        q1a_vbe = field("q1a_vbe");
        for (int k = 0; k < 2; k++) begin
            tail_re[k] = field($sformatf("tail.%0d.re", k));
            tail_im[k] = field($sformatf("tail.%0d.im", k));
            zt_re[k] = field($sformatf("tail_impedance.%0d.re", k));
            zt_im[k] = field($sformatf("tail_impedance.%0d.im", k));
            for (int b = 0; b < BITS; b++) begin
                bit_re[b][k] = field($sformatf("bit.%0d.%0d.re", b, k));
                bit_im[b][k] = field($sformatf("bit.%0d.%0d.im", b, k));
            end
        end
        devices = int'(field("devices"));
        if (devices > MAX_DEVICES) $fatal(1, "%s: %0d devices, room for %0d", PARAMETERS, devices, MAX_DEVICES);
        for (int d = 0; d < devices; d++) begin
            g2[d] = field($sformatf("device.%0d.g2", d));
            gt[d] = field($sformatf("device.%0d.gt", d));
            beta2[d] = field($sformatf("device.%0d.beta2", d));
            for (int k = 0; k < 2; k++) begin
                vbe_re[d][k] = field($sformatf("device.%0d.vbe.%0d.re", d, k));
                vbe_im[d][k] = field($sformatf("device.%0d.vbe.%0d.im", d, k));
                vce_re[d][k] = field($sformatf("device.%0d.vce.%0d.re", d, k));
                vce_im[d][k] = field($sformatf("device.%0d.vce.%0d.im", d, k));
                zbe_re[d][k] = field($sformatf("device.%0d.zbe.%0d.re", d, k));
                zbe_im[d][k] = field($sformatf("device.%0d.zbe.%0d.im", d, k));
                zce_re[d][k] = field($sformatf("device.%0d.zce.%0d.re", d, k));
                zce_im[d][k] = field($sformatf("device.%0d.zce.%0d.im", d, k));
            end
            toc_re[d] = field($sformatf("device.%0d.to_collector.re", d));
            toc_im[d] = field($sformatf("device.%0d.to_collector.im", d));
            tob_re[d] = field($sformatf("device.%0d.to_base.re", d));
            tob_im[d] = field($sformatf("device.%0d.to_base.im", d));
            toh_re[d] = field($sformatf("device.%0d.to_heat.re", d));
            toh_im[d] = field($sformatf("device.%0d.to_heat.im", d));
        end
        void'(field("end"));
        $fclose(file);
    endtask

    // BEAT AT ONE CODE
    // The trim is an admittance on the tail. Every tone voltage moves with the current it draws,
    // through that node's transfer impedance from the tail.
    task automatic beat(input int code, output real out_re, output real out_im);
        real y_re, y_im, den_re, den_im, mag, vt_re [2], vt_im [2], draw_re [2], draw_im [2];
        real be_re [2], be_im [2], ce_re [2], ce_im [2];
        real ic_re, ic_im, p_re, p_im;
        out_re = 0.0;
        out_im = 0.0;

        // TAIL SPLIT
        for (int k = 0; k < 2; k++) begin
            y_re = 0.0;
            y_im = 0.0;
            for (int b = 0; b < BITS; b++)
                if (code[b]) begin
                    y_re += bit_re[b][k];
                    y_im += bit_im[b][k];
                end
            den_re = 1.0 + zt_re[k] * y_re - zt_im[k] * y_im;
            den_im = zt_re[k] * y_im + zt_im[k] * y_re;
            mag = den_re * den_re + den_im * den_im;
            vt_re[k] = (tail_re[k] * den_re + tail_im[k] * den_im) / mag;
            vt_im[k] = (tail_im[k] * den_re - tail_re[k] * den_im) / mag;
            draw_re[k] = y_re * vt_re[k] - y_im * vt_im[k];
            draw_im[k] = y_re * vt_im[k] + y_im * vt_re[k];
        end

        for (int d = 0; d < devices; d++) begin
            // TONES AT THE DEVICE
            for (int k = 0; k < 2; k++) begin
                be_re[k] = amplitude * (vbe_re[d][k] - (zbe_re[d][k] * draw_re[k] - zbe_im[d][k] * draw_im[k]));
                be_im[k] = amplitude * (vbe_im[d][k] - (zbe_re[d][k] * draw_im[k] + zbe_im[d][k] * draw_re[k]));
                ce_re[k] = amplitude * (vce_re[d][k] - (zce_re[d][k] * draw_re[k] - zce_im[d][k] * draw_im[k]));
                ce_im[k] = amplitude * (vce_im[d][k] - (zce_re[d][k] * draw_im[k] + zce_im[d][k] * draw_re[k]));
            end

            // TAYLOR TERM, second tone times the first one's conjugate
            ic_re = g2[d] * (be_re[1] * be_re[0] + be_im[1] * be_im[0]);
            ic_im = g2[d] * (be_im[1] * be_re[0] - be_re[1] * be_im[0]);

            // SELF-HEATING, tone current times tone voltage
            p_re = 0.5 * gt[d] * ((be_re[1] * ce_re[0] + be_im[1] * ce_im[0]) + (ce_re[1] * be_re[0] + ce_im[1] * be_im[0]));
            p_im = 0.5 * gt[d] * ((be_im[1] * ce_re[0] - be_re[1] * ce_im[0]) + (ce_im[1] * be_re[0] - ce_re[1] * be_im[0]));

            // TO THE OUTPUT
            out_re += toc_re[d] * ic_re - toc_im[d] * ic_im;
            out_im += toc_re[d] * ic_im + toc_im[d] * ic_re;
            out_re += (tob_re[d] * ic_re - tob_im[d] * ic_im) / beta2[d];
            out_im += (tob_re[d] * ic_im + tob_im[d] * ic_re) / beta2[d];
            out_re += toh_re[d] * p_re - toh_im[d] * p_im;
            out_im += toh_re[d] * p_im + toh_im[d] * p_re;
        end
    endtask

    // OUTPUT
    // A new code reaches the beat after the trim settles.
    initial read_parameters();

    real next_re, next_im;

    always @(trim) begin
        beat(int'(trim), next_re, next_im);
        beat_re <= #(SETTLE_NS * 1ns) next_re;
        beat_im <= #(SETTLE_NS * 1ns) next_im;
    end

endmodule
