`timescale 1ns / 1ps

// The ngspice shim carries at most 32 bits a port, so the row select is a port of its own. Bits
// map onto the d_cosim vectors most significant first.
module errcap_seq_cosim (
    input  logic [2:0]  controls,
    output logic [6:0]  phases,
    output logic [31:0] rows
);

    errcap_seq sequencer (
        .clk(controls[2]), .reset(controls[1]), .start(controls[0]),
        .rst(phases[6]), .smp_ref(phases[5]), .inj(phases[4]), .smp_sig(phases[3]), .pre(phases[2]),
        .rd_ref(phases[1]), .rd_sig(phases[0]), .sel(rows)
    );

endmodule
