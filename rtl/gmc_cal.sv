// Start-up calibration sequencer of the gm-C lowpass.
// After reset we hold the replica in reset through a 16-cycle bias wait, then run two 6-bit
// successive-approximation searches of 10-cycle trials, the first ramping up from vth_lo with a
// positive step and the second ramping down from vth_hi with a negative step. The corrected mean
// of the two codes is frozen in half units with done raised, and cal_err is raised if either
// search ended on a rail.
`timescale 1ns/1ps
module gmc_cal #(
    parameter int BASE = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_out,
    output logic [5:0] code,
    output logic       half,
    output logic       rep_rst,
    output logic       step,
    output logic       pol,
    output logic       cmp_clk,
    output logic       done,
    output logic       cal_err
);
    typedef enum logic [1:0] {WAIT, TRIAL, MEAN, FROZEN} phase_t;

    localparam logic [3:0] WAIT_LAST  = 4'd15;
    localparam logic [3:0] TRIAL_LAST = 4'd9;
    localparam logic [5:0] MID_CODE   = 6'b100000;

    phase_t     phase;
    logic [3:0] count;
    logic [2:0] bit_index;
    logic       second;
    logic [5:0] trial_code;
    logic [5:0] code_up;
    logic [5:0] code_down;
    logic [6:0] frozen;

    // Trial decision
    logic       too_high;
    logic [5:0] kept;
    logic [5:0] next_bit;

    assign too_high = pol ? cmp_out : ~cmp_out;
    assign kept     = too_high ? (trial_code & ~(6'b1 << bit_index)) : trial_code;
    assign next_bit = (bit_index == 3'd0) ? 6'd0 : (6'b1 << (bit_index - 3'd1));

    gmc_cal_mean #(.BASE(BASE)) mean (
        .code_up  (code_up),
        .code_down(code_down),
        .frozen   (frozen)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase      <= WAIT;
            count      <= 4'd0;
            bit_index  <= 3'd5;
            second     <= 1'b0;
            trial_code <= MID_CODE;
            code_up    <= 6'd0;
            code_down  <= 6'd0;
            code       <= MID_CODE;
            half       <= 1'b0;
            rep_rst    <= 1'b1;
            step       <= 1'b0;
            pol        <= 1'b1;
            done       <= 1'b0;
            cal_err    <= 1'b0;
        end else begin
            case (phase)
                WAIT: begin
                    count <= count + 4'd1;
                    if (count == WAIT_LAST) begin
                        phase <= TRIAL;
                        count <= 4'd0;
                    end
                end

                TRIAL: begin
                    // Reset in cycle 0, ramp in cycles 1 to 8, hold and strobe in cycle 9
                    count   <= (count == TRIAL_LAST) ? 4'd0 : count + 4'd1;
                    rep_rst <= (count == TRIAL_LAST);
                    step    <= (count < 4'd8);

                    if (count == TRIAL_LAST) begin
                        if (bit_index != 3'd0) begin
                            bit_index  <= bit_index - 3'd1;
                            trial_code <= kept | next_bit;
                            code       <= kept | next_bit;
                        end else if (!second) begin
                            code_up    <= kept;
                            second     <= 1'b1;
                            pol        <= 1'b0;
                            bit_index  <= 3'd5;
                            trial_code <= MID_CODE;
                            code       <= MID_CODE;
                        end else begin
                            code_down  <= kept;
                            phase      <= MEAN;
                        end
                    end
                end

                MEAN: begin
                    // frozen settles from the registered codes in this cycle
                    phase   <= FROZEN;
                    code    <= frozen[6:1];
                    half    <= frozen[0];
                    done    <= 1'b1;
                    cal_err <= (code_up == 6'd0) || (code_up == 6'd63)
                            || (code_down == 6'd0) || (code_down == 6'd63);
                end

                default: ;
            endcase
        end
    end

    // Strobe in the second half of cycle 9, while the held ramp is still
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) cmp_clk <= 1'b0;
        else        cmp_clk <= (phase == TRIAL) && (count == TRIAL_LAST);
    end
endmodule
