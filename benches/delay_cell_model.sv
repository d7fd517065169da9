`timescale 1ns / 1ps

// 0.45 ns at tt and 0.68 ns at ss_cold in ngspice, light load (tables/delay.csv)
package bench_delay;
    real delay_ns = 0.45;

    task automatic set_delay(input real value);
        delay_ns = value;
    endtask
endpackage

// The kit's functional model of the delay cell has no delay, which would collapse the sequencer's
// chain, so the testbenches use this bench-side model instead. Defining the kit's include guard
// keeps the kit's own copy of the cell out of the compile.
`define SKY130_FD_SC_HD__DLYGATE4SD3_1_V

module sky130_fd_sc_hd__dlygate4sd3_1 (
    output logic X,
    input  logic A
);
    // Transport delay, so that a glitch upstream reaches X. Scheduling before waiting also
    // catches a change of A at time zero.
    always begin
        X <= #(bench_delay::delay_ns) A;
        @(A);
    end
endmodule
