// a tia3 model whose output contribution names an undeclared node, which openvaf refuses
`include "disciplines.vams"

module tia3(in, out, vdd, vss);
    inout in, out, vdd, vss;
    electrical in, out, vdd, vss;

    analog begin
        I(in, vss) <+ V(in, vss) / 10;
        I(out, vss) <+ V(out, missing) / 10;
    end
endmodule
