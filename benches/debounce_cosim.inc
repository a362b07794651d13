* ----------------------------------------------------------------------------
* debounce_cosim.inc   tw_debounce RTL in Icarus through d_cosim
* ----------------------------------------------------------------------------

* The RTL runs from a vvp built at the project root (make rtl) with
*   iverilog -g2012 -s tw_debounce_cosim -o build/rtl/tw_debounce.vvp
*       benches/debounce_cosim.sv rtl/tw_debounce.sv
*       $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v
*       $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
* where the kit's cell models give the debounce's clock gate.
* $ROOT stands for the project root and must be replaced before ngspice
* reads this file. ngspice lowers the case of the sim_args path, and Icarus
* then hangs on a file that it cannot open, so a path given by hand must be
* in lower case. ivlng loads libvvp.so and ivlng.vpi from the ngspice
* library folder.
*
* The transient must run once for each ngspice session. A second run (reset,
* alterparam, or a batch deck with its own run command) finds the VVP
* simulation spent and hangs.

.subckt tw_debounce_cosim CLK PD SEL_HI2 SEL_HI1 SEL_HI0 SEL_LO2 SEL_LO1 SEL_LO0
+ HI LO LOS VDD

* half-supply reference
* The bridges compare against VDD/2 and LOS swings to VDD, so the glue
* follows the supply of every corner without a parameter. The gain and
* mult blocks draw no current from VDD.
amid   VDD MID  half_supply
.model half_supply gain(gain=0.5)

* input bridges
* 10 ps instead of the 1 ns default, so the RTL samples at the analog
* crossing of CLK and the HI and LO levels it sees are those of that instant.
ain    [%vd(CLK MID) %vd(PD MID) %vd(HI MID) %vd(LO MID)]
+      [clk_d pd_level hi_d lo_d] to_logic
asel   [%vd(SEL_HI2 MID) %vd(SEL_HI1 MID) %vd(SEL_HI0 MID)
+       %vd(SEL_LO2 MID) %vd(SEL_LO1 MID) %vd(SEL_LO0 MID)]
+      [hi2_d hi1_d hi0_d lo2_d lo1_d lo0_d] to_logic
.model to_logic adc_bridge(in_low=0 in_high=0 rise_delay=10p fall_delay=10p)

* power-on edge for PD
* Icarus arms its always blocks only after the first advance past time 0, so
* a PD that is already high at time 0 gives no edge and the flops stay
* unknown until the first falling CLK edge. PD is held low for the first
* 10 ps to give the reset its edge.
vstart START 0 pwl(0 0 10p 1)
astart [START] [started] start_logic
.model start_logic adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p
+      fall_delay=1p)
apd    [pd_level started] pd_d pd_gate
.model pd_gate d_and(rise_delay=1p fall_delay=1p)

* debounce RTL
* Icarus maps the inputs and the output in port order of the module
* tw_debounce_cosim (clk pd, the selects from bit 2 to bit 0, hi lo, then
* los). The 100 ps output delay stands for the clock-to-output time of the
* synthesised flop.
adut   [clk_d pd_d hi2_d hi1_d hi0_d lo2_d lo1_d lo0_d hi_d lo_d] [los_d] debounce_rtl
.model debounce_rtl d_cosim(simulation="ivlng" delay=100p
+      sim_args=["$ROOT/build/rtl/tw_debounce.vvp"])

* output bridge at VDD level
* LOS reads 0 V until the first PD, because d_cosim starts its outputs at
* zero and Icarus reports no change from its initial X. An X after that
* comes out at half supply.
aout   [los_d] [LOS_UNIT] to_level
.model to_level dac_bridge(out_low=0 out_high=1 out_undef=0.5
+      t_rise=100p t_fall=100p)
ascale [LOS_UNIT VDD] LOS supply_scale
.model supply_scale mult

.ends tw_debounce_cosim
