// Clockless decode of the test pins into the block enables and mux selects
module testmode (
    input  logic [2:0] tm,
    output logic       ldo_en,
    output logic       lim_test,
    output logic       sel_vreg,
    output logic       sel_rfa,
    output logic       sel_rfb
);

    always_comb begin
        ldo_en   = 1'b1;
        sel_vreg = 1'b0;
        sel_rfa  = 1'b0;
        sel_rfb  = 1'b0;
        case (tm)
            3'b001: ldo_en   = 1'b0;
            3'b010: sel_vreg = 1'b1;
            3'b100: sel_rfa  = 1'b1;
            3'b101: sel_rfb  = 1'b1;
            default: ;
        endcase
    end

    // the clamp moves to its higher onset whenever the pad is forced
    assign lim_test = sel_vreg | sel_rfa | sel_rfb;

endmodule
