// Power-up with the test pins left open, as in the field
module testmode_reset_tb;

    // the on-chip pull-downs hold an open pin at 0
    wire [2:0] tm;
    pulldown pull[2:0] (tm);

    wire ldo_en, lim_test, sel_vreg, sel_rfa, sel_rfb;
    wire [4:0] outputs = {ldo_en, lim_test, sel_vreg, sel_rfa, sel_rfb};
    int unknown = 0;
    string names[5] = '{"sel_rfb", "sel_rfa", "sel_vreg", "lim_test", "ldo_en"};

    testmode dut (.*);

    initial begin
        #1;
        for (int i = 0; i < 5; i++)
            if ($isunknown(outputs[i])) begin
                $display("%s is %b", names[i], outputs[i]);
                unknown++;
            end
        $display("outputs = 5");
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
