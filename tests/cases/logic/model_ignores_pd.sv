// Output model that takes pd but never powers down.
`ifndef GIGRAIL_VREF_UV
`include "gigrail_fit_tt.svh"
`endif

module gigrail_model (
    input  logic               pd,
    input  logic        [4:0]  trim,
    output logic signed [31:0] vout_uv
);

    assign vout_uv = $isunknown(trim) ? 'x
                   : (`GIGRAIL_VREF_UV) + (`GIGRAIL_VOS_UV)
                     + (trim[0] ? (`GIGRAIL_WEIGHT0_UV) : 0)
                     + (trim[1] ? (`GIGRAIL_WEIGHT1_UV) : 0)
                     + (trim[2] ? (`GIGRAIL_WEIGHT2_UV) : 0)
                     + (trim[3] ? (`GIGRAIL_WEIGHT3_UV) : 0)
                     + (trim[4] ? (`GIGRAIL_WEIGHT4_UV) : 0);

endmodule
