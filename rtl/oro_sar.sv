// Successive-approximation search for the oro_tia trim code, one tester decision a bit.
module oro_sar (
    input  logic       clk,
    input  logic       rst_n,    // asynchronous, active low
    input  logic       start,    // asynchronous, a search begins on its rising edge
    input  logic       valid,    // asynchronous, tester's answer is ready
    input  logic       sign,     // 1 when the trial code is at or above the null
    output logic       request,  // trial code is on the pins, measure it
    output logic       done,
    output logic [4:0] code,     // drives trim4..trim0
    output logic [4:0] trim      // result of the last search
);

    typedef enum logic [1:0] {
        IDLE,
        ARM,
        WAIT_VALID,
        RELEASE
    } state_t;

    state_t     state;
    logic [4:0] bit_under_test;  // one-hot
    logic [2:0] valid_sync;
    logic [2:0] start_sync;

    logic valid_low;
    logic valid_stable;
    logic start_rise;

    // SYNCHRONISERS
    // Stages 0 and 1 are the synchroniser proper. Stage 2 is the previous synchronised sample,
    // so valid counts only when two successive samples are high and sign has had time to settle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid_sync <= '0;
            start_sync <= '0;
        end else begin
            valid_sync <= {valid_sync[1:0], valid};
            start_sync <= {start_sync[1:0], start};
        end
    end

    assign valid_low    = !valid_sync[1];
    assign valid_stable = valid_sync[1] && valid_sync[2];
    assign start_rise   = start_sync[1] && !start_sync[2];

    // SEARCH
    // The pins reset to mid code, 5'b10000, the first trial of every search and the code with
    // the least worst-case error before any search has run.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            bit_under_test <= 5'b10000;
            code           <= 5'b10000;
            trim           <= 5'b10000;
            request        <= 1'b0;
            done           <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (start_rise) begin
                        bit_under_test <= 5'b10000;
                        code           <= 5'b10000;
                        done           <= 1'b0;
                        state          <= ARM;
                    end

                // The code changed at least one clock ago, so it has settled before request rises.
                ARM:
                    if (valid_low) begin
                        request <= 1'b1;
                        state   <= WAIT_VALID;
                    end

                WAIT_VALID:
                    if (valid_stable) begin
                        if (sign)
                            code <= code & ~bit_under_test;
                        request <= 1'b0;
                        state   <= RELEASE;
                    end

                RELEASE:
                    if (valid_low) begin
                        if (bit_under_test[0]) begin
                            trim  <= code;
                            done  <= 1'b1;
                            state <= IDLE;
                        end else begin
                            bit_under_test <= bit_under_test >> 1;
                            code           <= code | (bit_under_test >> 1);
                            state          <= ARM;
                        end
                    end

                default:
                    state <= IDLE;
            endcase
        end
    end

endmodule
