// Calibration logic of the trim array. In readout it dithers the array between codes c and c + 1 over a
// free-running count of 16 cycles, and a rising start runs the search (a sign window at code 0, five coarse
// windows and four duty windows of 18 cycles, each bit kept while the comparator sees the residual on the side
// it started from). Every output is a register on lclk, early in phase 1, so the select lines move while the
// OTA sits in unity gain. The last cycle of a window is a decision cycle, in which the phase generator skips
// phase 1 on hold and nothing that reaches a switch may move, so a load or start that arrives on its edge
// waits one cycle.

module trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       decision,
    input  logic       load,
    input  logic [5:0] code_in,
    input  logic [3:0] duty_in,
    output logic [5:0] sel_p,
    output logic [5:0] sel_n,
    output logic       cal,
    output logic       wrst,
    output logic       hold,
    output logic       done,
    output logic       out_of_range,
    output logic [5:0] code,
    output logic [3:0] duty
);

    localparam logic [4:0] LAST_CYCLE = 5'd17;
    localparam logic [4:0] LAST_TRANSFER = 5'd16;
    localparam logic [3:0] LAST_WINDOW = 4'd9;

    // state
    logic       sign, start_seen, first_decision;
    logic [4:0] magnitude, cycle;
    logic [3:0] fraction, count, window;
    logic       load_waiting, start_waiting;
    logic [5:0] code_waiting;
    logic [3:0] duty_waiting;

    logic       sign_next, cal_next, done_next, range_next, first_next, deciding, loading, starting;
    logic [4:0] magnitude_next, cycle_next, level;
    logic [3:0] fraction_next, count_next, window_next, duty_load;
    logic [5:0] groups;
    logic [4:0] magnitude_in;
    logic [1:0] eights;
    logic       sign_in;

    // The phase generator latched hold at this cycle's clk edge, so this lclk edge starts a decision
    // cycle. A load or start here is kept, with its code, and takes effect on the next edge.
    assign deciding = hold;
    assign loading = !deciding && (load || load_waiting);
    assign starting = !deciding && ((start && !start_seen) || start_waiting);
    assign {sign_in, magnitude_in, duty_load} = load ? {code_in, duty_in} : {code_waiting, duty_waiting};

    // search and mode
    always_comb begin
        sign_next = sign;
        magnitude_next = magnitude;
        fraction_next = fraction;
        cal_next = cal;
        done_next = done;
        range_next = out_of_range;
        first_next = first_decision;
        window_next = window;
        cycle_next = cycle;

        if (loading) begin
            sign_next = sign_in;
            magnitude_next = magnitude_in;
            fraction_next = duty_load;
            cal_next = 1'b0;
            done_next = 1'b0;
            range_next = 1'b0;
        end else if (starting) begin
            sign_next = 1'b0;
            magnitude_next = '0;
            fraction_next = '0;
            cal_next = 1'b1;
            done_next = 1'b0;
            range_next = 1'b0;
            window_next = '0;
            cycle_next = '0;
        end else if (cal) begin
            if (cycle != LAST_CYCLE) begin
                cycle_next = cycle + 5'd1;
            end else begin
                cycle_next = '0;
                window_next = window + 4'd1;

                // this edge ends a decision cycle
                if (window == 4'd0) begin
                    first_next = decision;
                    sign_next = !decision;
                    magnitude_next = 5'b10000;
                end else if (window <= 4'd5) begin
                    if (decision != first_decision)
                        magnitude_next[5 - window] = 1'b0;
                    if (window != 4'd5)
                        magnitude_next[4 - window] = 1'b1;
                    else if (magnitude_next == 5'd31) begin
                        // No code 32 exists, so the duty search is skipped rather than wrapped.
                        cal_next = 1'b0;
                        done_next = 1'b1;
                        range_next = 1'b1;
                    end else
                        fraction_next = 4'b1000;
                end else begin
                    if (decision != first_decision)
                        fraction_next[9 - window] = 1'b0;
                    if (window != LAST_WINDOW)
                        fraction_next[8 - window] = 1'b1;
                    else begin
                        cal_next = 1'b0;
                        done_next = 1'b1;
                    end
                end
            end
        end
    end

    // averaging count and array decoder
    always_comb begin
        if (deciding)
            count_next = count;
        else if (cal_next)
            count_next = 4'(cycle_next - 5'd1);
        else
            count_next = count + 4'd1;

        if (count_next < fraction_next && magnitude_next != 5'd31)
            level = magnitude_next + 5'd1;
        else
            level = magnitude_next;
    end

    // three groups of 8 units as a thermometer, the rest binary
    assign eights = level[4:3];
    assign groups = {eights == 2'd3, eights >= 2'd2, eights >= 2'd1, level[2:0]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_seen <= 1'b0;
            load_waiting <= 1'b0;
            start_waiting <= 1'b0;
            code_waiting <= '0;
            duty_waiting <= '0;
            first_decision <= 1'b0;
            sign <= 1'b0;
            magnitude <= '0;
            fraction <= '0;
            count <= '0;
            window <= '0;
            cycle <= '0;
            cal <= 1'b0;
            wrst <= 1'b0;
            hold <= 1'b0;
            done <= 1'b0;
            out_of_range <= 1'b0;
            sel_p <= '0;
            sel_n <= '0;
            code <= '0;
            duty <= '0;
        end else begin
            start_seen <= start;
            load_waiting <= deciding && load;
            start_waiting <= deciding && start && !start_seen;
            if (deciding && load) begin
                code_waiting <= code_in;
                duty_waiting <= duty_in;
            end
            first_decision <= first_next;
            sign <= sign_next;
            magnitude <= magnitude_next;
            fraction <= fraction_next;
            count <= count_next;
            window <= window_next;
            cycle <= cycle_next;
            cal <= cal_next;
            wrst <= cal_next && cycle_next == 5'd0;
            hold <= cal_next && cycle_next == LAST_TRANSFER;
            done <= done_next;
            out_of_range <= range_next;
            if (!deciding) begin
                sel_p <= sign_next ? groups : '0;
                sel_n <= sign_next ? '0 : groups;
            end
            code <= {sign_next, magnitude_next};
            duty <= fraction_next;
        end
    end

endmodule
