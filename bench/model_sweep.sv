// Beat of the real-number model at every trim code.

module model_sweep #(
    parameter PARAMETERS = "model.params"
);

    logic [4:0] trim = 5'd16;
    real beat_re, beat_im;

    oro_tia_model #(.PARAMETERS(PARAMETERS)) model (.trim, .beat_re, .beat_im);

    initial begin
        real re, im;
        #1;
        $display("q1a_vbe %.6f", model.q1a_vbe);
        for (int code = 0; code < 32; code++) begin
            model.beat(code, re, im);
            $display("beat %0d %.9e %.9e", code, re, im);
        end
        $finish;
    end

endmodule
