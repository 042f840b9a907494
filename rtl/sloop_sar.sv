// Six-bit successive-approximation search of the offset trim code.
`timescale 1ns / 1ps

module sloop_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       pd,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       cmp_clk,
    output logic       done
);

    localparam logic [5:0] MID_CODE = 6'b100000;
    localparam logic [3:0] WAIT_LAST = 4'd10;   // 11 edges in WAIT, bit 5 starts at edge 14
    localparam logic [3:0] SETTLE_LAST = 4'd2;  // strobe rises on the third edge after the trial

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] WAIT = 3'd1;
    localparam logic [2:0] SETTLE = 3'd2;
    localparam logic [2:0] STROBE = 3'd3;
    localparam logic [2:0] FINISH = 3'd4;
    localparam logic [2:0] PARK = 3'd5;

    logic       en_meta, en_sync, en_last;
    logic       pd_meta, pd_sync;
    logic [2:0] state;
    logic [3:0] count;
    logic [2:0] bit_index;

    // EN SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
            en_last <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
            en_last <= en_sync;
        end
    end

    // PD SYNCHRONISER
    // pd sets both flops at once, so that a pulse shorter than a clock period, which the front
    // still feels for hundreds of nanoseconds, parks the search too. Its fall is released through
    // both flops.
    always_ff @(posedge clk or negedge rst_n or posedge pd) begin
        if (!rst_n) begin
            pd_meta <= 1'b0;
            pd_sync <= 1'b0;
        end else if (pd) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= 1'b0;
            pd_sync <= pd_meta;
        end
    end

    // SEARCH
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= IDLE;
            count     <= 4'd0;
            bit_index <= 3'd5;
            trim      <= MID_CODE;
            cmp_clk   <= 1'b0;
            done      <= 1'b0;
        end else if (!en_sync) begin
            state   <= IDLE;
            cmp_clk <= 1'b0;
            done    <= 1'b0;
        end else if (pd_sync) begin
            // Every state but a finished IDLE parks, FINISH included, so a search is kept only if
            // done rose before pd.
            cmp_clk <= 1'b0;
            if (state != IDLE || !en_last) state <= PARK;
        end else begin
            case (state)
                IDLE: begin
                    if (!en_last) begin
                        state     <= WAIT;
                        count     <= 4'd0;
                        bit_index <= 3'd5;
                        trim      <= MID_CODE;
                    end
                end

                WAIT: begin
                    count <= count + 4'd1;
                    if (count == WAIT_LAST) begin
                        state <= SETTLE;
                        count <= 4'd0;
                    end
                end

                SETTLE: begin
                    count <= count + 4'd1;
                    if (count == SETTLE_LAST) begin
                        state   <= STROBE;
                        cmp_clk <= 1'b1;
                    end
                end

                STROBE: begin
                    cmp_clk         <= 1'b0;
                    count           <= 4'd0;
                    trim[bit_index] <= cmp;
                    if (bit_index == 3'd0) begin
                        state <= FINISH;
                    end else begin
                        state               <= SETTLE;
                        trim[bit_index - 1] <= 1'b1;
                        bit_index           <= bit_index - 3'd1;
                    end
                end

                FINISH: begin
                    state <= IDLE;
                    done  <= 1'b1;
                end

                PARK: begin
                    state     <= WAIT;
                    count     <= 4'd0;
                    bit_index <= 3'd5;
                    trim      <= MID_CODE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
