`timescale 1ns / 1ps

module seq_tb;

    localparam real PERIOD = 5.0;
    localparam real READ = 200.0;
    localparam real TOLERANCE = 0.001;
    localparam int SENSING_ROWS = 30;
    localparam int PHASES = 7;
    localparam int EDGES = 16;
    localparam int READS = 104;

    // reset is released on a falling edge, so the read grid starts on the next rising edge
    localparam real RELEASE = 50.0;
    localparam real ORIGIN = RELEASE + PERIOD / 2;

    logic clk = 1'b0, reset = 1'b1, start = 1'b0, exc = 1'b1;
    logic rst, smp_ref, inj, smp_sig, pre, rd_ref, rd_sig;
    logic [31:0] sel;
    real out;

    errcap_seq sequencer (.clk, .reset, .start, .rst, .smp_ref, .inj, .smp_sig, .pre, .rd_ref, .rd_sig, .sel);

    errcap_channel channel (.rst, .smp_ref, .inj, .smp_sig, .pre, .rd_ref, .rd_sig, .exc, .sel,
                            .gain_code(4'd8), .offset_code(4'd7), .out);

    always #(PERIOD / 2) clk = !clk;

    // excitation, rising at 30 and 130 ns of each read and falling at 80 and 180 ns
    initial begin
        #(ORIGIN - 20.0) exc = 1'b0;
        forever begin
            #50 exc = 1'b1;
            #50 exc = 1'b0;
        end
    end

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // expected row of every read, -1 for an idle read
    int expected_row [0:READS - 1];

    function automatic int read_index(input real at);
        return $rtoi((at - ORIGIN + TOLERANCE) / READ);
    endfunction

    function automatic real read_start(input int index);
        return ORIGIN + index * READ;
    endfunction

    function automatic bit active(input int index);
        return index >= 0 && index < READS && expected_row[index] >= 0;
    endfunction

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    task automatic wait_until(input real at);
        if (at > $realtime) #(at - $realtime);
    endtask

    // edge table, with offsets from the start of the read that owns the edge
    function automatic int edge_phase(input int e);
        case (e)
            0, 1: return 0;
            2, 3: return 1;
            4, 5: return 2;
            6, 7: return 3;
            8, 9, 10, 11: return 4;
            12, 13: return 5;
            default: return 6;
        endcase
    endfunction

    function automatic real edge_offset(input int e);
        case (e)
            0: return 0.0;
            1: return 37.5;
            2: return 45.0;
            3: return 57.5;
            4: return 65.0;
            5: return 202.5;
            6: return 70.0;
            7: return 112.5;
            8: return 117.5;
            9: return 122.5;
            10: return 165.0;
            11: return 170.0;
            12: return 125.0;
            13: return 162.5;
            14: return 172.5;
            default: return 210.0;
        endcase
    endfunction

    function automatic logic edge_level(input int e);
        return e % 2 == 0;
    endfunction

    function automatic string phase_name(input int p);
        case (p)
            0: return "rst";
            1: return "smp_ref";
            2: return "inj";
            3: return "smp_sig";
            4: return "pre";
            5: return "rd_ref";
            default: return "rd_sig";
        endcase
    endfunction

    function automatic int ones(input logic [31:0] value);
        int count = 0;
        for (int i = 0; i < 32; i++) count += value[i] === 1'b1;
        return count;
    endfunction

    function automatic logic [31:0] row_select(input int row);
        return row < 0 ? 32'd0 : 32'd1 << row;
    endfunction

    // phase edges, matched against the table of the read that owns them
    wire [PHASES - 1:0] phases = {rd_sig, rd_ref, pre, smp_sig, inj, smp_ref, rst};
    logic [PHASES - 1:0] last_phases = '0;
    logic [EDGES - 1:0] seen [0:READS - 1];

    initial for (int k = 0; k < READS; k++) seen[k] = '0;

    task automatic take_edge(input int p, input logic level);
        int index, owner, matched;
        real offset;

        index = read_index($realtime);
        offset = $realtime - read_start(index);
        matched = -1;
        for (int e = 0; e < EDGES; e++) begin
            if (edge_phase(e) != p || edge_level(e) !== level) continue;
            owner = edge_offset(e) < READ ? index : index - 1;
            if (active(owner) && distance(offset + (index - owner) * READ, edge_offset(e)) < TOLERANCE) begin
                matched = e;
                break;
            end
        end

        if (matched < 0)
            fail($sformatf("%s went to %b at %0.3f ns of read %0d, where the table has no such edge",
                           phase_name(p), level, offset, index));
        else if (seen[owner][matched])
            fail($sformatf("%s went to %b twice at %0.3f ns of read %0d", phase_name(p), level,
                           edge_offset(matched), owner));
        else
            seen[owner][matched] = 1'b1;
    endtask

    always @(phases) begin
        if ($realtime > ORIGIN - TOLERANCE) begin
            for (int p = 0; p < PHASES; p++)
                if (phases[p] !== last_phases[p]) take_edge(p, phases[p]);
        end
        last_phases = phases;
    end

    // phases that must never be high together, judged once the time step has settled
    logic [4:0] overlaps = '0;

    always @(phases) begin
        logic [4:0] now;

        #(TOLERANCE);
        now = {rst & smp_ref, smp_ref & smp_sig, pre & rd_ref, pre & rd_sig, rd_ref & rd_sig};
        if (now[4] && !overlaps[4]) fail("rst and smp_ref overlap");
        if (now[3] && !overlaps[3]) fail("smp_ref and smp_sig overlap");
        if (now[2] && !overlaps[2]) fail("pre and rd_ref overlap");
        if (now[1] && !overlaps[1]) fail("pre and rd_sig overlap");
        if (now[0] && !overlaps[0]) fail("rd_ref and rd_sig overlap");
        overlaps = now;
    end

    // row select changes only at read starts, and is one-hot or zero
    always @(sel) begin
        if ($realtime > ORIGIN - TOLERANCE) begin
            int index;

            index = read_index($realtime);
            if (distance($realtime, read_start(index)) > TOLERANCE)
                fail($sformatf("sel changed to %h at %0.3f ns of read %0d", sel, $realtime - read_start(index),
                               index));
            if (ones(sel) > 1 || $isunknown(sel))
                fail($sformatf("sel is %h, not one-hot", sel));
        end
    end

    // each read: its row, and an idle read holds every output low
    initial begin
        for (int k = 0; k < READS; k++) begin
            wait_until(read_start(k) + 1.0);
            if (sel !== row_select(expected_row[k]))
                fail($sformatf("read %0d selects %h, expected row %0d", k, sel, expected_row[k]));

            if (!active(k)) begin
                bit busy;

                busy = 0;
                for (int half = 4; half < 80; half++) begin
                    wait_until(read_start(k) + half * PERIOD / 2 + 0.5);
                    busy |= phases !== '0 || sel !== '0;
                end
                if (busy) fail($sformatf("idle read %0d has an output that is not low", k));
            end
        end
    end

    // readings of the wrapped scan, taken just before rd_ref and rd_sig fall
    localparam int SCAN = 32;
    real reading [0:31];

    initial begin
        for (int row = 0; row < 32; row++) begin
            real reference;

            wait_until(read_start(SCAN + row) + 162.0);
            reference = out;
            wait_until(read_start(SCAN + row) + 209.5);
            reading[row] = out - reference;
        end
    end

    // Csol from 10 to 150 fF over the sensing rows, in an order unlike the row order
    function automatic int csol_rank(input int row);
        return (7 * row) % SENSING_ROWS;
    endfunction

    // 13 is the inverse of 7 modulo 30
    function automatic int rank_row(input int rank);
        return (13 * rank) % SENSING_ROWS;
    endfunction

    function automatic real csol(input int row);
        return 10e-15 + csol_rank(row) * 140e-15 / (SENSING_ROWS - 1);
    endfunction

    task automatic plan_scan(input int first);
        for (int row = 0; row < 32; row++) expected_row[first + row] = row;
    endtask

    initial begin
        for (int k = 0; k < READS; k++) expected_row[k] = -1;

        // start held through reset release and through the end of the first scan, so it wraps
        plan_scan(0);
        plan_scan(32);

        // a start pulse in the middle of idle read 67 waits for the boundary
        plan_scan(68);

        #1;
        for (int row = 0; row < SENSING_ROWS; row++) channel.set_csol(row, csol(row));

        start = 1'b1;
        wait_until(RELEASE);
        reset = 1'b0;

        wait_until(read_start(40) + 72.5);
        start = 1'b0;

        wait_until(read_start(67) + 72.5);
        start = 1'b1;
        #(PERIOD) start = 1'b0;

        // a start in the middle of a scan does not carry past its last row
        wait_until(read_start(80) + 92.5);
        start = 1'b1;
        #(PERIOD) start = 1'b0;

        wait_until(read_start(READS) + 10.0);

        for (int k = 0; k < READS; k++)
            for (int e = 0; e < EDGES; e++)
                if (active(k) && !seen[k][e])
                    fail($sformatf("%s did not go to %b at %0.1f ns of read %0d", phase_name(edge_phase(e)),
                                   edge_level(e), edge_offset(e), k));

        // readings order as Csol, and the large reference reads above the small one
        for (int rank = 0; rank < SENSING_ROWS - 1; rank++) begin
            int lower, upper;

            lower = rank_row(rank);
            upper = rank_row(rank + 1);
            if (!(reading[lower] < reading[upper]))
                fail($sformatf("row %0d (%0.1f fF) reads %0.4f V, row %0d (%0.1f fF) reads %0.4f V", lower,
                               csol(lower) * 1e15, reading[lower], upper, csol(upper) * 1e15, reading[upper]));
        end
        if (!(reading[30] < reading[31]))
            fail($sformatf("reference row 30 reads %0.4f V, row 31 reads %0.4f V", reading[30], reading[31]));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
