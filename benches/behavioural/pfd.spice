* behavioural stand-in: tri-state pfd with a 300 ps reset path

.subckt pfd vdd vss ref fb up upb dn dnb
aedges [ref fb] [dref dfb] pfd_adc
ahigh dhigh pfd_high
alow dlow pfd_low
aupff dhigh dref dlow dreset dup dupb pfd_ff
adnff dhigh dfb dlow dreset ddn ddnb pfd_ff
areset [dup ddn] dreset pfd_and
aout [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
.model pfd_adc adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model pfd_high d_pullup(load=0)
.model pfd_low d_pulldown(load=0)
.model pfd_ff d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay=300p fall_delay=50p)
.model pfd_dac dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ends pfd
