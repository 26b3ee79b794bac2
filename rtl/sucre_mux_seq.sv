// SUCRE four-to-one multiplexer sequencer.
//
// One step counter walks the active core between receive (count 0) and
// transmit (count 5) exactly as the single channel's sequencer does, while
// the three other cores stay parked with every switch off. sel is taken after
// two equal synchronised samples, and a change of core is made only from
// receive: the counter climbs to count 2, the new core joins it there with its
// shunt on, the old core parks one dwell later, and the new core then walks
// down through count 1 (or up, for a request waiting on it). A reset puts
// every core at count 1; after its release the cores other than the selected
// one step to count 2 and park before the active core leaves count 1. tx_ready
// is high only while the active core is the one that sel names.

`timescale 1ns / 1ps

module sucre_mux_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tx_req,
    input  logic [1:0] sel,
    input  logic [3:0] pmut_low_p,
    input  logic [3:0] pmut_low_n,
    output logic [3:0] shunt_on,
    output logic [3:0] rx_on,
    output logic [3:0] well_rx,
    output logic [3:0] boot_dis,
    output logic [3:0] boot_chg,
    output logic       tx_ready
);

    localparam logic [2:0] COUNT_RX = 3'd0;
    localparam logic [2:0] COUNT_RESET = 3'd1;
    localparam logic [2:0] COUNT_HANDOVER = 3'd2;
    localparam logic [2:0] COUNT_TX = 3'd5;
    localparam logic [6:0] DWELL_LAST = 7'd3;
    localparam logic [6:0] RINGDOWN_LAST = 7'd127;
    localparam logic [4:0] READY_CYCLES = 5'd16;

    // {shunt_on, rx_on, well_rx, boot_dis, boot_chg}
    localparam logic [4:0] PARKED = 5'b00110;
    localparam logic [4:0] AT_HANDOVER = 5'b10110;
    localparam logic [4:0] AT_RESET = 5'b11110;

    function automatic logic [4:0] decode(logic [2:0] count);
        case (count)
            3'd0:    decode = 5'b01110;
            3'd1:    decode = 5'b11110;
            3'd2:    decode = 5'b10110;
            3'd3:    decode = 5'b10010;
            3'd4:    decode = 5'b10000;
            3'd5:    decode = 5'b10001;
            default: decode = 5'b11110;
        endcase
    endfunction

    // reset release
    logic reset_meta, reset_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

    // input synchronisers
    logic [1:0] request_sync, low_p_sync, low_n_sync;
    logic [1:0] sel_meta, sel_now, sel_last, sel_taken;
    logic sel_valid;
    logic [1:0] active;

    // Only the active core's pins are read. The active core changes at count 2
    // alone, long before count 5 reads them.
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            request_sync <= 2'b00;
            low_p_sync   <= 2'b00;
            low_n_sync   <= 2'b00;
        end else begin
            request_sync <= {request_sync[0], tx_req};
            low_p_sync   <= {low_p_sync[0], pmut_low_p[active]};
            low_n_sync   <= {low_n_sync[0], pmut_low_n[active]};
        end

    // sel takes a value only when two synchronised samples agree, so a bit
    // pair skewed across an edge is never taken. The comparison waits one
    // cycle after reset_sync rises, because until then sel_last still holds
    // its reset value and would pass a single sample of 00.
    logic sel_filled;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sel_meta   <= 2'b00;
            sel_now    <= 2'b00;
            sel_last   <= 2'b00;
            sel_taken  <= 2'b00;
            sel_valid  <= 1'b0;
            sel_filled <= 1'b0;
        end else begin
            sel_meta   <= sel;
            sel_now    <= sel_meta;
            sel_last   <= sel_now;
            sel_filled <= reset_sync;
            if (sel_filled && sel_now == sel_last) begin
                sel_taken <= sel_now;
                sel_valid <= 1'b1;
            end
        end

    logic request, pins_low;
    assign request  = request_sync[1];
    assign pins_low = low_p_sync[1] & low_n_sync[1];

    // After a reset the other cores step to count 2 and then park, one dwell
    // each, while the counter holds count 1 for the active core.
    typedef enum logic [1:0] {ALL_AT_RESET, OTHERS_AT_HANDOVER, RUNNING} phase_t;
    phase_t phase, phase_next;
    logic climbing, climbing_next, joined, joined_next;
    logic [1:0] active_next, old, old_next;

    logic [2:0] count, count_next;
    logic [6:0] dwell, dwell_next, dwell_last;
    logic up, up_last, dwell_restart, dwell_done, step, matched, steady;

    always_comb begin
        matched = active == sel_taken;
        steady = phase == RUNNING && !joined;

        // A change climbs from receive to count 2 and waits there for the
        // handover. Any other mismatch heads for receive first, through the
        // ring-down hold, since a change is made only from receive.
        climbing_next = climbing && !matched;
        if (steady && !matched && count == COUNT_RX) climbing_next = 1'b1;

        if (!steady)       up = 1'b0;
        else if (matched)  up = request;
        else               up = climbing_next && count != COUNT_HANDOVER;

        dwell_last = (phase == RUNNING && count == 3'd1 && !up) ? RINGDOWN_LAST : DWELL_LAST;

        // At count 5 going down, any cycle with a pin not low starts the dwell again.
        dwell_restart = (up != up_last) || (count == COUNT_TX && !up && !pins_low);
        dwell_done = !dwell_restart && dwell == dwell_last;

        phase_next = phase;
        joined_next = joined;
        active_next = active;
        old_next = old;
        step = 1'b0;

        case (phase)
            ALL_AT_RESET:
                if (sel_valid && dwell_done) begin
                    phase_next = OTHERS_AT_HANDOVER;
                    active_next = sel_taken;
                end
            OTHERS_AT_HANDOVER:
                if (dwell_done) phase_next = RUNNING;
            default:
                if (joined) begin
                    // the old core parks one dwell after the new one joined it
                    if (dwell_done) joined_next = 1'b0;
                end else if (climbing_next && count == COUNT_HANDOVER) begin
                    if (dwell_done) begin
                        joined_next = 1'b1;
                        climbing_next = 1'b0;
                        old_next = active;
                        active_next = sel_taken;
                    end
                end else begin
                    step = dwell_done && (up ? count != COUNT_TX : count != COUNT_RX);
                end
        endcase

        count_next = count;
        if (step) count_next = up ? count + 3'd1 : count - 3'd1;

        dwell_next = 7'd0;
        if (!dwell_restart && !step && phase_next == phase && joined_next == joined)
            dwell_next = dwell >= dwell_last ? dwell_last : dwell + 7'd1;
    end

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            phase    <= ALL_AT_RESET;
            climbing <= 1'b0;
            joined   <= 1'b0;
            active   <= 2'd0;
            old      <= 2'd0;
            count    <= COUNT_RESET;
            dwell    <= 7'd0;
            up_last  <= 1'b0;
        end else begin
            phase    <= phase_next;
            climbing <= climbing_next;
            joined   <= joined_next;
            active   <= active_next;
            old      <= old_next;
            count    <= count_next;
            dwell    <= dwell_next;
            up_last  <= up;
        end

    // output decode, from the next state into one flop per output
    logic [4:0] lines [4];
    logic [4:0] lines_next [4];
    always_comb
        for (int core = 0; core < 4; core++) begin
            if (phase_next == ALL_AT_RESET)
                lines_next[core] = AT_RESET;
            else if (core == active_next)
                lines_next[core] = decode(count_next);
            else if (phase_next == OTHERS_AT_HANDOVER)
                lines_next[core] = AT_HANDOVER;
            else if (joined_next && core == old_next)
                lines_next[core] = AT_HANDOVER;
            else
                lines_next[core] = PARKED;
        end

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) for (int core = 0; core < 4; core++) lines[core] <= AT_RESET;
        else             for (int core = 0; core < 4; core++) lines[core] <= lines_next[core];

    always_comb
        for (int core = 0; core < 4; core++)
            {shunt_on[core], rx_on[core], well_rx[core], boot_dis[core], boot_chg[core]} = lines[core];

    // transmit ready, only on the selected core
    logic [4:0] ready_count;
    logic ready;
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            ready_count <= 5'd0;
            ready       <= 1'b0;
        end else if (steady && matched && count == COUNT_TX && request) begin
            if (ready_count != READY_CYCLES) ready_count <= ready_count + 5'd1;
            ready <= ready_count == READY_CYCLES - 5'd1 || ready;
        end else begin
            ready_count <= 5'd0;
            ready       <= 1'b0;
        end

    // The pulser must not start a pulse once tx_req has fallen or sel has moved
    // off the active core, so tx_ready follows the raw request and the raw sel
    // down without waiting for the synchronisers.
    assign tx_ready = ready & tx_req & (sel == active);

endmodule
