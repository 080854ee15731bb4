// bit 4 weighs less than bits 0 to 3 together: the step from 01111 to 10000 falls by 250 uV
`define GIGRAIL_VREF_UV 600000
`define GIGRAIL_VOS_UV -20000
`define GIGRAIL_WEIGHT0_UV 1250
`define GIGRAIL_WEIGHT1_UV 2500
`define GIGRAIL_WEIGHT2_UV 5000
`define GIGRAIL_WEIGHT3_UV 10000
`define GIGRAIL_WEIGHT4_UV 18500
