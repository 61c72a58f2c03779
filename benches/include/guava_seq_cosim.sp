* ============================================================================
* guava_seq_cosim.sp    guava_seq in Icarus between bridges and kit buffers
* ============================================================================
*
* The deck must include the kit's standard-cell netlist (sg13g2_stdcell.spice),
* and the Icarus image that 'make seq-cosim' builds must sit in the working
* folder of ngspice as guava_seq.vvp. ngspice lowercases the model string, so
* the image is named by a path with no folder in it, which a project root
* with capitals cannot break. The bench runner links the image there.

* libvvp runs one simulation per process. A deck therefore holds one instance
* and runs one analysis, and a control block that calls run ends with quit.

.subckt guava_seq_cosim clk rst_n en ready settle vdd vss

* ----------------------------------------------------------------------------
* Analog to digital
* ----------------------------------------------------------------------------

* The inputs are divided by the supply so that the threshold stays at half of
* VDD at every corner and during a supply ramp. The bridge has one threshold
* and no unknown band, because a 0-X-1 clock edge is two posedges in Verilog
* and clocks the synchroniser twice.
bclk    clk_rel    0  v = v(clk, vss)   / max(v(vdd, vss), 0.1)
brst    rst_n_rel  0  v = v(rst_n, vss) / max(v(vdd, vss), 0.1)
ben     en_rel     0  v = v(en, vss)    / max(v(vdd, vss), 0.1)

ain     [clk_rel rst_n_rel en_rel]  [clk_d rst_n_d en_d]  seq_adc
.model seq_adc adc_bridge (in_low = 0.5  in_high = 0.5
+                          rise_delay = 1p  fall_delay = 1p)

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------

* Vector order follows the module's port order (clk rst_n en, ready settle).
aseq    [clk_d rst_n_d en_d]  [ready_d settle_d]  seq_logic
.model seq_logic d_cosim (simulation = "ivlng"
+                         sim_args   = ["guava_seq.vvp"]
+                         delay      = 1p)

* ----------------------------------------------------------------------------
* Digital to analog
* ----------------------------------------------------------------------------

aout    [ready_d settle_d]  [ready_rel settle_rel]  seq_dac
.model seq_dac dac_bridge (out_low = 0  out_high = 1  out_undef = 0.5
+                          input_load = 1f  t_rise = 20p  t_fall = 20p)

* The bridge levels are scaled to the rail. A fixed 1.2 V high on a 1.32 V
* rail leaves the buffer's PMOS partly on, about 50 nA more per buffer at ff
* and 85 C, which the power-down current would carry.
bready  ready_in   vss  v = v(ready_rel)  * v(vdd, vss)
bsettle settle_in  vss  v = v(settle_rel) * v(vdd, vss)

* ----------------------------------------------------------------------------
* Kit output buffers
* ----------------------------------------------------------------------------

xready  ready   ready_in   vdd  vss  sg13g2_buf_2
xsettle settle  settle_in  vdd  vss  sg13g2_buf_2

.ends guava_seq_cosim
