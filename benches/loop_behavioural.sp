Sampling-clock PLL, behavioural loop at N = 19

* Reference deck for the model work, run by hand: ngspice -b benches/loop_behavioural.sp
* from the project's root; it writes build/loop_behavioural.txt for measure.lock.

.param fref=50e6 modulus=19 icp=35u f0=950e6 kvco=332.5e6 v0=0.9 step=0.5n

* reference, leading the first feedback edge by the step
Vref refa 0 pulse(0 1.8 {10n-step} 20p 20p {0.5/fref-20p} {1/fref})
aref [refa] [refd] adc
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)

* phase detector, reset delay as the flip-flops' 0.5 ns at typical
aone one pullup
.model pullup d_pullup(load=0)
azero zero pulldown
.model pulldown d_pulldown(load=0)
aup one refd zero reset up upb flop
adn one fbd zero reset dn dnb flop
.model flop d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=10p fall_delay=10p)
areset [up dn] reset and
.model and d_and(rise_delay=200p fall_delay=200p)

* pump and filter
abridge [up dn refd fbd ringd] [upa dna ref fb ring] dac
.model dac dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
Bpump 0 vctrl I={icp}*(v(upa)-v(dna))/1.8
R1 vctrl mid 13k
C1 mid 0 40p
C2 vctrl 0 2p

* oscillator with kappa 0.35 per volt at 950 MHz, and divider
avco vctrl ringd vco
.model vco d_osc(cntl_array=[0 1.8] freq_array=[{f0-kvco*v0} {f0+kvco*(1.8-v0)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
* i_count puts the first feedback edge at 10 ns
adivide ringd fbd divider
.model divider d_fdiv(div_factor={modulus} high_cycles=9 i_count=10 rise_delay=1p fall_delay=1p)

.ic v(vctrl)={v0} v(mid)={v0}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 10p 1.7u 0 10p uic
wrdata build/loop_behavioural.txt v(ref) v(fb) v(ring) v(vctrl)
.endc
.end
