* behavioural stand-in: divide by 12 alone; the ratio inputs are not read

.subckt tspc_div vdd vss clk n3 n2 n1 n0 fb
aclock [clk] [dclk] tspc_adc
adivide dclk dfb tspc_divide
aout [dfb] [fb] tspc_dac
.model tspc_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model tspc_divide d_fdiv(div_factor=12 high_cycles=3 i_count=0 rise_delay=200p fall_delay=200p)
.model tspc_dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends tspc_div
