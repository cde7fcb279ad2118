// Power-up and mode sequencing for the detector readout.
//
// cfg_enable raises en and starts a 240-clock wait for the bias and the input
// network to settle (twelve time constants of the vb filter, about 0.4 us). At the
// end of it en_idet takes cfg_mode, and ready follows after a further 16 clocks
// for the input coupling to settle. A cfg_mode change in the running state or in
// that 16-clock wait switches en_idet and restarts the 16-clock count, so ready
// always rises with en_idet equal to cfg_mode. acquire rises with en and falls on
// the clock on which ready first rises, to keep the offset loop in its fast
// bandwidth through start-up only. Dropping cfg_enable clears ready, en_idet and
// acquire on the next clock and en one clock later. cfg_enable and cfg_mode are
// synchronous to clk.
`timescale 1ns / 1ps

module readout_ctrl #(
    parameter int unsigned START_CLOCKS  = 240,
    parameter int unsigned SETTLE_CLOCKS = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic cfg_enable,
    input  logic cfg_mode,
    output logic en,
    output logic en_idet,
    output logic ready,
    output logic acquire
);

    localparam int unsigned COUNT_WIDTH = $clog2(START_CLOCKS + 1);

    typedef enum logic [2:0] {
        OFF,
        STARTING,
        SETTLING,
        RUNNING,
        STOPPING
    } state_t;

    state_t state;
    logic [COUNT_WIDTH-1:0] count;
    logic [1:0] reset_sync;
    logic rst_sync_n;

    // Reset: asynchronous assertion, synchronised release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign rst_sync_n = reset_sync[1];

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state   <= OFF;
            count   <= '0;
            en      <= 1'b0;
            en_idet <= 1'b0;
            ready   <= 1'b0;
            acquire <= 1'b0;
        end else begin
            case (state)
                OFF: begin
                    if (cfg_enable) begin
                        state   <= STARTING;
                        count   <= COUNT_WIDTH'(START_CLOCKS - 1);
                        en      <= 1'b1;
                        acquire <= 1'b1;
                    end
                end

                STARTING: begin
                    if (!cfg_enable) begin
                        state   <= STOPPING;
                        acquire <= 1'b0;
                    end else if (count == 0) begin
                        state   <= SETTLING;
                        count   <= COUNT_WIDTH'(SETTLE_CLOCKS - 1);
                        en_idet <= cfg_mode;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                SETTLING: begin
                    if (!cfg_enable) begin
                        state   <= STOPPING;
                        en_idet <= 1'b0;
                        acquire <= 1'b0;
                    end else if (cfg_mode != en_idet) begin
                        count   <= COUNT_WIDTH'(SETTLE_CLOCKS - 1);
                        en_idet <= cfg_mode;
                    end else if (count == 0) begin
                        state   <= RUNNING;
                        ready   <= 1'b1;
                        acquire <= 1'b0;
                    end else begin
                        count <= count - 1'b1;
                    end
                end

                RUNNING: begin
                    if (!cfg_enable) begin
                        state   <= STOPPING;
                        ready   <= 1'b0;
                        en_idet <= 1'b0;
                    end else if (cfg_mode != en_idet) begin
                        state   <= SETTLING;
                        count   <= COUNT_WIDTH'(SETTLE_CLOCKS - 1);
                        ready   <= 1'b0;
                        en_idet <= cfg_mode;
                    end
                end

                STOPPING: begin
                    state <= OFF;
                    en    <= 1'b0;
                end

                default: begin
                    state   <= OFF;
                    en      <= 1'b0;
                    en_idet <= 1'b0;
                    ready   <= 1'b0;
                    acquire <= 1'b0;
                end
            endcase
        end
    end

endmodule
