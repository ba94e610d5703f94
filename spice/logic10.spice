.subckt logic10 vddd vss clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 row1 row2 row3 row4 row5 row6
+ row7 col0 col1 col2 col3 col4 col5 col6 lsb0 lsb1 lsb2 lsb3

* CLOCK INPUT
xclock clk_buffered clk vddd vss sg13g2_buf_1

* INPUT BRIDGES
aclock [clk_buffered] [clk_digital] input_bridge
areset [rst_n] [rst_n_digital] input_bridge
adata [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [d9_digital d8_digital d7_digital d6_digital d5_digital d4_digital
+ d3_digital d2_digital d1_digital d0_digital] input_bridge

* REGISTER AND DECODER
* Both vectors are listed from their most significant bit, which is the order
* the d_cosim library maps them to the in and out ports of boxsteer10_cosim.
alogic [rst_n_digital clk_digital d9_digital d8_digital d7_digital d6_digital d5_digital
+ d4_digital d3_digital d2_digital d1_digital d0_digital]
+ [lsb3_digital lsb2_digital lsb1_digital lsb0_digital col6_digital col5_digital col4_digital
+ col3_digital col2_digital col1_digital col0_digital row7_digital row6_digital row5_digital
+ row4_digital row3_digital row2_digital row1_digital] logic10_cosim

* OUTPUT BRIDGES
aline [row1_digital row2_digital row3_digital row4_digital row5_digital row6_digital
+ row7_digital col0_digital col1_digital col2_digital col3_digital col4_digital col5_digital
+ col6_digital lsb0_digital lsb1_digital lsb2_digital lsb3_digital]
+ [row1_drive row2_drive row3_drive row4_drive row5_drive row6_drive row7_drive col0_drive
+ col1_drive col2_drive col3_drive col4_drive col5_drive col6_drive lsb0_drive lsb1_drive
+ lsb2_drive lsb3_drive]
+ output_bridge

* LINE DRIVERS
xrow1 row1 row1_drive vddd vss sg13g2_buf_4
xrow2 row2 row2_drive vddd vss sg13g2_buf_4
xrow3 row3 row3_drive vddd vss sg13g2_buf_4
xrow4 row4 row4_drive vddd vss sg13g2_buf_4
xrow5 row5 row5_drive vddd vss sg13g2_buf_4
xrow6 row6 row6_drive vddd vss sg13g2_buf_4
xrow7 row7 row7_drive vddd vss sg13g2_buf_4
xcol0 col0 col0_drive vddd vss sg13g2_buf_4
xcol1 col1 col1_drive vddd vss sg13g2_buf_4
xcol2 col2 col2_drive vddd vss sg13g2_buf_4
xcol3 col3 col3_drive vddd vss sg13g2_buf_4
xcol4 col4 col4_drive vddd vss sg13g2_buf_4
xcol5 col5 col5_drive vddd vss sg13g2_buf_4
xcol6 col6 col6_drive vddd vss sg13g2_buf_4
xlsb0 lsb0 lsb0_drive vddd vss sg13g2_buf_4
xlsb1 lsb1 lsb1_drive vddd vss sg13g2_buf_4
xlsb2 lsb2 lsb2_drive vddd vss sg13g2_buf_4
xlsb3 lsb3 lsb3_drive vddd vss sg13g2_buf_4

* BRIDGE MODELS
* The bridges are referenced to ground and take their levels from the vddd
* parameter, so vss must be at 0 V and the vddd node at {vddd}.
.model input_bridge adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p)
.model output_bridge dac_bridge(out_low=0 out_high={vddd} t_rise=50p t_fall=50p)

.ends logic10
