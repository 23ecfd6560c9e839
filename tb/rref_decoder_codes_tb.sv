// bulrail decoder code dump
`timescale 1ns/1ps

// Drives all 64 codes into the decoder and its d_cosim wrapper and prints every output bit,
// one line a code, for benches/decoder.py to compare against the reference model.
// Line: code RNG TRIM SEL REN COSIM_SEL COSIM_REN, each in binary, MSB first.
module rref_decoder_codes_tb;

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

    initial begin : run
        integer code;
        for (code = 0; code < 64; code = code + 1) begin
            // drive one code and let the logic settle
            {rng, trim} = code[5:0];
            #1;
            $display("code %b %b %b %b %b %b", rng, trim, sel, ren,
                     {cosim_string4, cosim_string3, cosim_strings12}, cosim_ren);
        end
        $display("codes done %0d", code);
        $finish;
    end

endmodule
