// =============================================================================
// long_monitor.sv : bit log of a long channel conversion
// =============================================================================
`timescale 1ns / 1ns
// Built into the long conversion's d_cosim file beside lewt_control. It logs
// each sample as the logic takes it and flushes the line, so a run that is
// stopped still shows how far it got.
module long_monitor;
    integer file;
    integer samples = 0;
    integer ones = 0;

    initial file = $fopen("long_bits.txt", "w");

    always @(negedge lewt_control.clk)
        if (lewt_control.run) begin
            samples = samples + 1;
            ones = ones + lewt_control.\bit ;
            $fwrite(file, "%0d %0d %0d %0t\n", samples, lewt_control.\bit , ones, $time);
            $fflush(file);
        end
endmodule
