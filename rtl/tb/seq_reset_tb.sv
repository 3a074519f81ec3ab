`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real PERIOD = 5.0;
    localparam int CHECKED_CYCLES = 120;
    localparam int REPORTED = 40;

    logic clk = 1'b0, reset = 1'b1;
    logic start_low, start_high;

    // two sequencers from power-up: one sees start low at reset release, the other high
    logic [38:0] quiet, busy;

    errcap_seq quiet_sequencer (.clk, .reset, .start(start_low), .rst(quiet[0]), .smp_ref(quiet[1]),
                                .inj(quiet[2]), .smp_sig(quiet[3]), .pre(quiet[4]), .rd_ref(quiet[5]),
                                .rd_sig(quiet[6]), .sel(quiet[38:7]));

    errcap_seq busy_sequencer (.clk, .reset, .start(start_high), .rst(busy[0]), .smp_ref(busy[1]),
                               .inj(busy[2]), .smp_sig(busy[3]), .pre(busy[4]), .rd_ref(busy[5]),
                               .rd_sig(busy[6]), .sel(busy[38:7]));

    always #(PERIOD / 2) clk = !clk;

    int unknowns = 0, reported = 0;
    bit checking = 0;

    function automatic string output_name(input int bit_index);
        case (bit_index)
            0: return "rst";
            1: return "smp_ref";
            2: return "inj";
            3: return "smp_sig";
            4: return "pre";
            5: return "rd_ref";
            6: return "rd_sig";
            default: return $sformatf("sel[%0d]", bit_index - 7);
        endcase
    endfunction

    task automatic count_unknown(input string name, input logic [38:0] outputs);
        for (int i = 0; i < 39; i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknowns++;
                if (reported < REPORTED)
                    $display("unknown at %0.3f ns: %s %s is %b", $realtime, name, output_name(i), outputs[i]);
                reported++;
            end
        end
    endtask

    // outputs settle within a fraction of the half period after each edge
    always @(clk) begin
        #(PERIOD / 10);
        if (checking) begin
            count_unknown("quiet", quiet);
            count_unknown("busy", busy);
        end
    end

    task automatic hold_reset(input int cycles);
        reset = 1'b1;
        repeat (cycles) @(negedge clk);
        start_low = 1'b0;
        start_high = 1'b1;
        reset = 1'b0;
    endtask

    task automatic check_cycles(input int cycles);
        checking = 1;
        repeat (cycles) @(posedge clk);
        checking = 0;
    endtask

    initial begin
        // power-up: start low, then high, while reset is held
        start_low = 1'b0;
        start_high = 1'b0;
        repeat (2) @(negedge clk);
        start_low = 1'b1;
        start_high = 1'b1;
        hold_reset(3);
        check_cycles(CHECKED_CYCLES);

        // a start pulse begins a scan on the quiet sequencer too
        @(negedge clk) start_low = 1'b1;
        @(negedge clk) start_low = 1'b0;
        repeat (110) @(negedge clk);

        // reset in the middle of a read, with phases high on both
        start_low = 1'b1;
        reset = 1'b1;
        repeat (2) @(negedge clk);
        start_low = 1'b0;
        hold_reset(2);
        check_cycles(CHECKED_CYCLES);

        if (reported > REPORTED) $display("%0d more unknown outputs not listed", reported - REPORTED);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
