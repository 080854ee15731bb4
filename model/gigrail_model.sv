// Output of the Gigrail LDO against its trim code, in microvolts, from the tt-corner fit.

// The fit file may hold nothing but its defines, so we guard at the include.
`ifndef GIGRAIL_VREF_UV
`include "gigrail_fit_tt.svh"
`endif

module gigrail_model (
    input  logic               pd,
    input  logic        [4:0]  trim,
    output logic signed [31:0] vout_uv
);

    localparam int VREF_UV    = (`GIGRAIL_VREF_UV);
    localparam int OFFSET_UV  = (`GIGRAIL_VOS_UV);
    localparam int WEIGHT0_UV = (`GIGRAIL_WEIGHT0_UV);
    localparam int WEIGHT1_UV = (`GIGRAIL_WEIGHT1_UV);
    localparam int WEIGHT2_UV = (`GIGRAIL_WEIGHT2_UV);
    localparam int WEIGHT3_UV = (`GIGRAIL_WEIGHT3_UV);
    localparam int WEIGHT4_UV = (`GIGRAIL_WEIGHT4_UV);

    // An unknown code gives an unknown output rather than the weights of its known bits. In
    // power-down the output is discharged whatever the code.
    assign vout_uv = $isunknown(pd) ? 'x
                   : pd ? 0
                   : $isunknown(trim) ? 'x
                   : VREF_UV + OFFSET_UV
                     + (trim[0] ? WEIGHT0_UV : 0)
                     + (trim[1] ? WEIGHT1_UV : 0)
                     + (trim[2] ? WEIGHT2_UV : 0)
                     + (trim[3] ? WEIGHT3_UV : 0)
                     + (trim[4] ? WEIGHT4_UV : 0);

endmodule
