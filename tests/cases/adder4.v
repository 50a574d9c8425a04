// A 4-bit ripple adder for the release libraries' mapping check in Yosys (synth, then
// abc -liberty onto the assembled nominal library)
module adder4 (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    output [3:0] sum,
    output       cout
);
    assign {cout, sum} = a + b + cin;
endmodule
