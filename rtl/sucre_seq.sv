// SUCRE mode sequencer.
//
// A step counter walks the switch between receive (count 0) and transmit
// (count 5), one step after every dwell of four clock cycles, up while the
// synchronised tx_req is high and down while it is low. The dwell restarts
// whenever the request changes, and count 5 is left only after both PMUT pins
// have read low for a whole dwell, so a pulse in flight always ends before the
// bootstrap is discharged. Each output is decoded from the next count into its
// own flop. rst_n puts the switch at count 1 at once (shunt and series switch
// both on, bootstrap discharged), and after its release on a clock edge the
// counter steps down to receive like any other exit.

`timescale 1ns / 1ps

module sucre_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic tx_req,
    input  logic pmut_low_p,
    input  logic pmut_low_n,
    output logic shunt_on,
    output logic rx_on,
    output logic well_rx,
    output logic boot_dis,
    output logic boot_chg,
    output logic tx_ready
);

    localparam logic [2:0] COUNT_RX = 3'd0;
    localparam logic [2:0] COUNT_RESET = 3'd1;
    localparam logic [2:0] COUNT_TX = 3'd5;
    localparam logic [6:0] DWELL_LAST = 7'd3;
    localparam logic [6:0] RINGDOWN_LAST = 7'd127;
    localparam logic [4:0] READY_CYCLES = 5'd16;

    // reset release
    logic reset_meta, reset_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

    // input synchronisers
    logic [1:0] request_sync, low_p_sync, low_n_sync;
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            request_sync <= 2'b00;
            low_p_sync   <= 2'b00;
            low_n_sync   <= 2'b00;
        end else begin
            request_sync <= {request_sync[0], tx_req};
            low_p_sync   <= {low_p_sync[0], pmut_low_p};
            low_n_sync   <= {low_n_sync[0], pmut_low_n};
        end

    logic request, request_last, pins_low;
    assign request  = request_sync[1];
    assign pins_low = low_p_sync[1] & low_n_sync[1];

    // step counter
    logic [2:0] count, count_next;
    logic [6:0] dwell, dwell_next, dwell_last;
    logic dwell_restart, step;

    always_comb begin
        // On the way out, count 1 holds for 128 cycles, so the PMUT rings down
        // into the shunt instead of swinging the open RX pin below ground.
        dwell_last = (count == 3'd1 && !request) ? RINGDOWN_LAST : DWELL_LAST;

        // At count 5 going down, any cycle with a pin not low starts the dwell again.
        dwell_restart = (request != request_last) ||
                        (count == COUNT_TX && !request && !pins_low);
        step = !dwell_restart && dwell == dwell_last &&
               (request ? count != COUNT_TX : count != COUNT_RX);

        count_next = count;
        if (step) count_next = request ? count + 3'd1 : count - 3'd1;

        dwell_next = 7'd0;
        if (!dwell_restart && !step) dwell_next = dwell >= dwell_last ? dwell_last : dwell + 7'd1;
    end

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            count        <= COUNT_RESET;
            dwell        <= 7'd0;
            request_last <= 1'b0;
        end else begin
            count        <= count_next;
            dwell        <= dwell_next;
            request_last <= request;
        end

    // output decode
    logic [4:0] decoded;
    always_comb
        case (count_next)
            3'd0:    decoded = 5'b01110;
            3'd1:    decoded = 5'b11110;
            3'd2:    decoded = 5'b10110;
            3'd3:    decoded = 5'b10010;
            3'd4:    decoded = 5'b10000;
            3'd5:    decoded = 5'b10001;
            default: decoded = 5'b11110;
        endcase

    // Reset holds the PMUT pin through both RX switches while G discharges,
    // because G's fall kicks the pin below ground through CB once MT is off.
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) {shunt_on, rx_on, well_rx, boot_dis, boot_chg} <= 5'b11110;
        else             {shunt_on, rx_on, well_rx, boot_dis, boot_chg} <= decoded;

    // transmit ready
    logic [4:0] ready_count;
    logic ready;
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            ready_count <= 5'd0;
            ready       <= 1'b0;
        end else if (count == COUNT_TX && request) begin
            if (ready_count != READY_CYCLES) ready_count <= ready_count + 5'd1;
            ready <= ready_count == READY_CYCLES - 5'd1 || ready;
        end else begin
            ready_count <= 5'd0;
            ready       <= 1'b0;
        end

    // The pulser must not start a pulse once tx_req has fallen, so tx_ready
    // follows the raw request down without waiting for the synchroniser.
    assign tx_ready = ready & tx_req;

endmodule
