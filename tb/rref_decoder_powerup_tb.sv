// bulrail decoder power-up test
`timescale 1ns/1ps

// The decoder's pins come up unknown (X) or floating (Z) before the pads settle. Starting from
// each, every one of the 64 codes is driven and the output bits still X or Z are counted, on the
// decoder and on its d_cosim wrapper. Line: settled START RNG TRIM UNKNOWN_BITS; the first line
// settles from the state at time zero, before anything was driven.
module rref_decoder_powerup_tb;

    logic [1:0]  rng;
    logic [3:0]  trim;
    logic [47:0] sel;
    logic [1:0]  ren;
    logic [15:0] cosim_string4;
    logic [15:0] cosim_string3;
    logic [15:0] cosim_strings12;
    logic [1:0]  cosim_ren;

    rref_decoder dut (.rng(rng), .trim(trim), .sel(sel), .ren(ren));

    rref_decoder_cosim wrapper (
        .codes         ({rng, trim}),
        .ren           (cosim_ren),
        .sel_string4   (cosim_string4),
        .sel_string3   (cosim_string3),
        .sel_strings12 (cosim_strings12)
    );

    // count X and Z bits over every output of both views
    function automatic integer unknown_bits();
        logic [99:0] outputs;
        integer i;
        outputs = {sel, ren, cosim_string4, cosim_string3, cosim_strings12, cosim_ren};
        unknown_bits = 0;
        for (i = 0; i < 100; i = i + 1)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_bits = unknown_bits + 1;
    endfunction

    initial begin : run
        integer start;
        integer code;
        // hold the inputs at power-up (never driven, X) and show what leaves
        #1;
        $display("power-up: rng %b trim %b, %0d unknown output bits before the inputs settle",
                 rng, trim, unknown_bits());
        for (start = 0; start < 2; start = start + 1) begin
            for (code = 0; code < 64; code = code + 1) begin
                // return the pins to the start state, except the very first settle
                if (start != 0 || code != 0) begin
                    {rng, trim} = (start == 0) ? 6'bxxxxxx : 6'bzzzzzz;
                    #1;
                end
                // settle the pins on one code
                {rng, trim} = code[5:0];
                #1;
                $display("settled %s %b %b %0d", (start == 0) ? "x" : "z", rng, trim, unknown_bits());
            end
        end
        $display("settles done %0d", 128);
        $finish;
    end

endmodule
