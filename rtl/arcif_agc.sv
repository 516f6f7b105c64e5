// ============================================================================
// arcif_agc.sv  --  ARCIF gain and offset control loop
// ============================================================================
// Every register runs on the falling edge of CLK, where the comparator word is
// stable; gain and DAC codes therefore change half a period before the next
// evaluation starts.

module arcif_agc #(
    parameter int OFFSET_WINDOW = 1024,
    parameter int OFFSET_LIMIT  = 256     // a mean code error of 0.125 codes
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [1:0]  mode,
    input  logic [3:0]  gset,
    input  logic [14:0] t,
    output logic [3:0]  code,
    output logic [3:0]  gain,
    output logic        valid,
    output logic [5:0]  s1,
    output logic [5:0]  s2,
    output logic [6:0]  dac
);

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    localparam int GAIN_MAX       = 12;
    localparam int BLANK_CYCLES   = 32;
    localparam int ACQ_WINDOW     = 128;
    localparam int TRACK_WINDOW   = 2048;
    localparam int TRACK_HIGH     = 166;   // 8.1% outer hits over 2048 samples
    localparam int TRACK_LOW      = 103;   // 5.0%
    localparam int BURST_WINDOW   = 64;
    localparam int BURST_HITS     = 30;    // over two windows
    localparam int QUIET_SAMPLES  = 768;

    typedef enum logic [1:0] {MODE_AUTO = 2'b00, MODE_HOLD = 2'b01, MODE_MANUAL = 2'b10, MODE_HOLD2 = 2'b11} mode_t;

    // ------------------------------------------------------------------------
    // Reset and power-down synchronisers
    // ------------------------------------------------------------------------
    // RST_N and PD both act at once and are released on the clock, so a PD
    // pulse is caught even when CLK is stopped.
    logic [1:0] rst_pipe;
    logic       rst_sync_n;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) rst_pipe <= 2'b00;
        else        rst_pipe <= {rst_pipe[0], 1'b1};

    assign rst_sync_n = rst_pipe[1];

    logic [1:0] pd_pipe;
    logic       pd_flag;

    always_ff @(negedge clk or posedge pd)
        if (pd) pd_pipe <= 2'b11;
        else    pd_pipe <= {pd_pipe[0], 1'b0};

    assign pd_flag = pd_pipe[1];

    // blanking after wake-up
    logic [5:0] blank_count;
    logic       blanking;

    always_ff @(negedge clk or negedge rst_sync_n)
        if (!rst_sync_n)  blank_count <= 6'(BLANK_CYCLES);
        else if (pd_flag) blank_count <= 6'(BLANK_CYCLES);
        else if (blanking) blank_count <= blank_count - 6'd1;

    assign blanking = blank_count != 6'd0;

    logic frozen;
    assign frozen = pd_flag || blanking;

    // ------------------------------------------------------------------------
    // Mode and manual gain synchronisers
    // ------------------------------------------------------------------------
    logic [1:0] mode_meta, mode_sync;
    logic [3:0] gset_meta, gset_sync;

    always_ff @(negedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            mode_meta <= MODE_HOLD;
            mode_sync <= MODE_HOLD;
            gset_meta <= 4'd0;
            gset_sync <= 4'd0;
        end else begin
            mode_meta <= mode;
            mode_sync <= mode_meta;
            gset_meta <= gset;
            gset_sync <= gset_meta;
        end

    logic is_auto, is_manual;
    assign is_auto   = mode_sync == MODE_AUTO;
    assign is_manual = mode_sync == MODE_MANUAL;

    logic [3:0] gset_clamped;
    assign gset_clamped = (gset_sync > 4'(GAIN_MAX)) ? 4'(GAIN_MAX) : gset_sync;

    // ------------------------------------------------------------------------
    // Encoder
    // ------------------------------------------------------------------------
    // The code is the count of ones, so a bubble in the thermometer word
    // costs at most one code.
    function automatic logic [3:0] ones(input logic [14:0] word);
        logic [3:0] sum;
        sum = 4'd0;
        for (int k = 0; k < 15; k++) sum = sum + {3'd0, word[k]};
        return sum;
    endfunction

    logic [3:0] code_q;

    always_ff @(negedge clk or negedge rst_sync_n)
        if (!rst_sync_n) code_q <= 4'd8;
        else             code_q <= ones(t);

    assign code = code_q;

    logic acq_hit, outer_hit;
    assign acq_hit   = (code_q <= 4'd4) || (code_q >= 4'd11);
    assign outer_hit = (code_q <= 4'd1) || (code_q >= 4'd14);

    // ------------------------------------------------------------------------
    // Acquisition step table
    // ------------------------------------------------------------------------
    // Hits beyond 0.7995 sigma over 128 samples, mapped to the gain step in
    // 2 dB units that brings the level back to 150 mV rms.
    function automatic logic signed [4:0] acq_step(input logic [7:0] hits);
        if      (hits <= 8'd0)   return  5'sd6;
        else if (hits <= 8'd3)   return  5'sd5;
        else if (hits <= 8'd9)   return  5'sd4;
        else if (hits <= 8'd19)  return  5'sd3;
        else if (hits <= 8'd33)  return  5'sd2;
        else if (hits <= 8'd47)  return  5'sd1;
        else if (hits <= 8'd60)  return  5'sd0;
        else if (hits <= 8'd73)  return -5'sd1;
        else if (hits <= 8'd83)  return -5'sd2;
        else if (hits <= 8'd92)  return -5'sd3;
        else if (hits <= 8'd99)  return -5'sd4;
        else if (hits <= 8'd105) return -5'sd5;
        else                     return -5'sd6;
    endfunction

    // ------------------------------------------------------------------------
    // Gain loop
    // ------------------------------------------------------------------------
    logic [3:0]  gain_q;
    logic        tracking;
    logic [11:0] sample_count;
    logic [11:0] hit_count;
    logic [6:0]  burst_count;
    logic [5:0]  burst_hits_now, burst_hits_last;
    logic [9:0]  quiet_count;
    logic        was_auto;

    logic signed [5:0] gain_next_wide;
    logic signed [4:0] gain_step;
    logic              step_now;
    logic              back_to_acq;

    always_comb begin
        gain_step   = 5'sd0;
        step_now    = 1'b0;
        back_to_acq = 1'b0;
        if (!tracking) begin
            if (sample_count == 12'(ACQ_WINDOW - 1)) begin
                gain_step = acq_step(8'(hit_count + {11'd0, acq_hit}));
                step_now  = 1'b1;
            end
        end else begin
            if (burst_count == 7'(BURST_WINDOW - 1) &&
                7'(burst_hits_now) + 7'(outer_hit) + 7'(burst_hits_last) > 7'(BURST_HITS))
                back_to_acq = 1'b1;
            else if (quiet_count == 10'(QUIET_SAMPLES - 1) && !outer_hit)
                back_to_acq = 1'b1;
            else if (sample_count == 12'(TRACK_WINDOW - 1)) begin
                if (hit_count + {11'd0, outer_hit} > 12'(TRACK_HIGH))     gain_step = -5'sd1;
                else if (hit_count + {11'd0, outer_hit} < 12'(TRACK_LOW)) gain_step =  5'sd1;
                step_now = 1'b1;
            end
        end
        // signed sum, saturated at 0 and 12 so a step down from code 1 never wraps
        gain_next_wide = $signed({2'b00, gain_q}) + 6'(gain_step);
        if (gain_next_wide < 0)                    gain_next_wide = 6'sd0;
        else if (gain_next_wide > 6'sd12)          gain_next_wide = 6'sd12;
    end

    logic [3:0] gain_new;

    // A manual code is taken during blanking too; only the loop waits.
    always_comb begin
        gain_new = gain_q;
        if (is_manual && !pd_flag)
            gain_new = gset_clamped;
        else if (!frozen && is_auto && was_auto && !back_to_acq && step_now)
            gain_new = 4'(gain_next_wide);
    end

    always_ff @(negedge clk or negedge rst_sync_n)
        if (!rst_sync_n) gain_q <= 4'd0;
        else             gain_q <= gain_new;

    logic clear_counts;
    assign clear_counts = frozen || !is_auto || !was_auto || back_to_acq;

    always_ff @(negedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            tracking <= 1'b0;
            was_auto <= 1'b0;
        end else if (!frozen) begin
            was_auto <= is_auto;
            if (!is_auto || !was_auto || back_to_acq)
                tracking <= 1'b0;
            else if (step_now && gain_step == 5'sd0)
                tracking <= 1'b1;
        end

    // Counters restart on entry to auto and after a return to acquisition.
    // The window that power-down interrupted is discarded.
    always_ff @(negedge clk or negedge rst_sync_n)
        if (!rst_sync_n)
            {sample_count, hit_count, burst_count, burst_hits_now, burst_hits_last, quiet_count} <= '0;
        else if (clear_counts)
            {sample_count, hit_count, burst_count, burst_hits_now, burst_hits_last, quiet_count} <= '0;
        else begin
            if (step_now) begin
                sample_count <= 12'd0;
                hit_count    <= 12'd0;
            end else begin
                sample_count <= sample_count + 12'd1;
                hit_count    <= hit_count + {11'd0, tracking ? outer_hit : acq_hit};
            end

            if (burst_count == 7'(BURST_WINDOW - 1)) begin
                burst_count     <= 7'd0;
                burst_hits_last <= burst_hits_now + {5'd0, outer_hit};
                burst_hits_now  <= 6'd0;
            end else begin
                burst_count    <= burst_count + 7'd1;
                burst_hits_now <= burst_hits_now + {5'd0, outer_hit};
            end

            quiet_count <= outer_hit ? 10'd0 : quiet_count + 10'd1;
        end

    assign gain = gain_q;

    // ------------------------------------------------------------------------
    // Offset loop
    // ------------------------------------------------------------------------
    // Signed DAC code, -64 to 63. It runs only while tracking in auto, and is
    // rescaled by the stage-1 gain ratio whenever stage 1 steps, because the
    // DAC acts at the stage-1 output.
    logic signed [6:0]  dac_q;
    logic [10:0]        offset_count;
    logic signed [15:0] offset_sum;

    logic [2:0] stage1_now, stage1_next;
    assign stage1_now  = (gain_q > 4'd6)   ? 3'd6 : gain_q[2:0];
    assign stage1_next = (gain_new > 4'd6) ? 3'd6 : gain_new[2:0];

    // 256 x 10^(n/10) for a stage-1 change of n steps, n = -6..6
    function automatic logic [10:0] ratio_q8(input logic signed [3:0] steps);
        case (steps)
            -4'sd6:  ratio_q8 = 11'd64;
            -4'sd5:  ratio_q8 = 11'd81;
            -4'sd4:  ratio_q8 = 11'd102;
            -4'sd3:  ratio_q8 = 11'd128;
            -4'sd2:  ratio_q8 = 11'd162;
            -4'sd1:  ratio_q8 = 11'd203;
            4'sd1:   ratio_q8 = 11'd322;
            4'sd2:   ratio_q8 = 11'd406;
            4'sd3:   ratio_q8 = 11'd511;
            4'sd4:   ratio_q8 = 11'd643;
            4'sd5:   ratio_q8 = 11'd810;
            4'sd6:   ratio_q8 = 11'd1019;
            default: ratio_q8 = 11'd256;
        endcase
    endfunction

    logic signed [3:0]  stage1_delta;
    logic signed [17:0] dac_product;
    logic signed [17:0] dac_scaled;
    logic signed [6:0]  dac_rescaled;

    always_comb begin
        stage1_delta = $signed({1'b0, stage1_next}) - $signed({1'b0, stage1_now});
        dac_product  = 18'(dac_q) * $signed({1'b0, ratio_q8(stage1_delta)});
        dac_scaled   = (dac_product + 18'sd128) >>> 8;
        if (dac_scaled > 18'sd63)       dac_rescaled = 7'sd63;
        else if (dac_scaled < -18'sd64) dac_rescaled = -7'sd64;
        else                            dac_rescaled = 7'(dac_scaled);
    end

    logic signed [4:0] code_error;
    assign code_error = 5'($signed({1'b0, code_q, 1'b0}) - 6'sd15);

    logic signed [15:0] offset_total;
    assign offset_total = offset_sum + 16'(code_error);

    always_ff @(negedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            dac_q        <= 7'sd0;
            offset_count <= 11'd0;
            offset_sum   <= 16'sd0;
        end else if (stage1_next != stage1_now) begin
            dac_q        <= dac_rescaled;
            offset_count <= 11'd0;
            offset_sum   <= 16'sd0;
        end else if (clear_counts || !tracking) begin
            offset_count <= 11'd0;
            offset_sum   <= 16'sd0;
        end else if (offset_count == 11'(OFFSET_WINDOW - 1)) begin
            // a positive mean code means a positive offset: step the DAC down
            if (offset_total > 16'(OFFSET_LIMIT) && dac_q != -7'sd64)
                dac_q <= dac_q - 7'sd1;
            else if (offset_total < -16'(OFFSET_LIMIT) && dac_q != 7'sd63)
                dac_q <= dac_q + 7'sd1;
            offset_count <= 11'd0;
            offset_sum   <= 16'sd0;
        end else begin
            offset_count <= offset_count + 11'd1;
            offset_sum   <= offset_total;
        end

    assign dac = {~dac_q[6], dac_q[5:0]};

    // ------------------------------------------------------------------------
    // Code-to-switch decode and status
    // ------------------------------------------------------------------------
    always_comb begin
        for (int k = 0; k < 6; k++) begin
            s1[k] = gain_q > 4'(k);
            s2[k] = gain_q > 4'(k + 6);
        end
    end

    assign valid = rst_sync_n && !frozen;

endmodule
