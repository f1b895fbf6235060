* Test register: pin buffers, RTL in d_cosim, standard-cell drivers to the analog side

.subckt test_logic rst_n sclk sdi sle sdo s1 s2 s3 s4 s5 s6 idle test_en test_enb vdd vss

* input buffers
xinrst rst_nbuf rst_n vdd vss sg13g2_buf_1
xinclk sclkbuf sclk vdd vss sg13g2_buf_1
xindata sdibuf sdi vdd vss sg13g2_buf_1
xinload slebuf sle vdd vss sg13g2_buf_1

* into the logic
* One threshold at mid-supply, so a buffered edge never reads as unknown.
ain [rst_nbuf sclkbuf sdibuf slebuf] [rst_nd sclkd sdid sled] test_logic_in
.model test_logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}

* register
acore [rst_nd sclkd sdid sled] [sdod s6d s5d s4d s3d s2d s1d idled test_end] test_ctrl_cosim

* out of the logic
aout [sdod s6d s5d s4d s3d s2d s1d idled test_end] [sdoa s6a s5a s4a s3a s2a s1a idlea test_ena] test_logic_out
.model test_logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* output drivers
xoutsdo sdo sdoa vdd vss sg13g2_buf_2
xout1 s1 s1a vdd vss sg13g2_buf_2
xout2 s2 s2a vdd vss sg13g2_buf_2
xout3 s3 s3a vdd vss sg13g2_buf_2
xout4 s4 s4a vdd vss sg13g2_buf_2
xout5 s5 s5a vdd vss sg13g2_buf_2
xout6 s6 s6a vdd vss sg13g2_buf_2
xoutidle idle idlea vdd vss sg13g2_buf_2
xouten test_en test_ena vdd vss sg13g2_buf_2
xoutenb test_enb test_ena vdd vss sg13g2_inv_2

* estimated wire load
cwire1 s1 vss 5f
cwire2 s2 vss 5f
cwire3 s3 vss 5f
cwire4 s4 vss 5f
cwire5 s5 vss 5f
cwire6 s6 vss 5f
cwire7 idle vss 5f
cwire8 test_en vss 5f
cwire9 test_enb vss 5f
cwire10 sdo vss 5f

.ends test_logic
