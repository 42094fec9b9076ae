// Self-checking testbench: every code of tm against a reference table
module testmode_tb;

    logic [2:0] tm;
    logic ldo_en, lim_test, sel_vreg, sel_rfa, sel_rfb;
    logic [4:0] got, want;
    int mismatches = 0;
    string names[5] = '{"sel_rfb", "sel_rfa", "sel_vreg", "lim_test", "ldo_en"};

    testmode dut (.*);

    // {ldo_en, lim_test, sel_vreg, sel_rfa, sel_rfb} of each code
    function automatic logic [4:0] expected(input logic [2:0] code);
        case (code)
            3'b001:  return 5'b00000;
            3'b010:  return 5'b11100;
            3'b100:  return 5'b11010;
            3'b101:  return 5'b11001;
            default: return 5'b10000;
        endcase
    endfunction

    initial begin
        for (int code = 0; code < 8; code++) begin
            tm = code[2:0];
            #10;
            got = {ldo_en, lim_test, sel_vreg, sel_rfa, sel_rfb};
            want = expected(tm);
            for (int i = 0; i < 5; i++)
                // !== so that an X or Z output counts too
                if (got[i] !== want[i]) begin
                    $display("code %b: %s is %b, expected %b", tm, names[i], got[i], want[i]);
                    mismatches++;
                end
        end
        $display("codes = 8");
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
