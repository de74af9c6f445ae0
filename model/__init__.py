"""The statistical-eye model of the receiver slice: channel, front end, pulse response, eyes,
and the bit-level link that the logic's loops close around. SI units throughout (s, V, Hz).

channel.py   the bench's channel (channel/channel.sp) and board caps as scikit-rf networks
frontend.py  the front end's AC transfer, input impedance and .noise at a corner (ngspice)
pulse.py     the pulse response at the sampler input by IFFT of the whole chain
eye.py       the deterministic eye (the lane's measure) and the statistical eye at 1e-12, its BER map
run.py       run_model(params, bits): the eyes' figures; params_at(corner, ...): LinkParams;
             stat_eye_record: bench model's stat_eye.json
plot_stat_eye.py  the datasheet's bathtubs and BER contours from bench model's stat_eye.json
drift.py     the slow-to-fast delay shift (ss against ff) for the CDR's drift ramp
nominal.py   a typical corner's LinkParams without ngspice: a stand-in for the logic's bench
corners.py   the corners' headers from the kit's combined library, outside signoff
stated.py    what the model assumes (sampler noise, random jitter, the bounded jitter and kick-back
             terms, noise band, tracking)
dev_run.py   the model at one corner outside signoff, with the time each part takes
params.py    the parameter types; link.py the bit-level link
"""
