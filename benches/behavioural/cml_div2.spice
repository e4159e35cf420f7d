* behavioural stand-in: toggle flip-flops on the two clock phases, at CML levels

.subckt cml_div2 vdd vss clk clkb ip in qp qn nbias
aclocks [clk clkb] [dclk dclkb] div_adc
ahigh dhigh div_high
alow dlow div_low
ai dhigh dclk dlow dlow di dib div_toggle
aq dhigh dclkb dlow dlow dq dqb div_toggle
aout [di dib dq dqb] [ip in qp qn] div_dac
.model div_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model div_high d_pullup(load=0)
.model div_low d_pulldown(load=0)
.model div_toggle d_tff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model div_dac dac_bridge(out_low=1.0 out_high=1.4 t_rise=60p t_fall=60p)
.ends cml_div2
