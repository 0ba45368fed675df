* latis channel, csa and cr-rc4 shaper
.include spice/diff.spice
.include spice/lp.spice

.subckt latis in out ibias itune cal_in cal_en vdd vss

xbias ibias itune ib_csa vbn vref vref4 vrefo vdd vss bias
xcal in cal_in cal_en vdd vss cal

* csa, inverting: x and y fall for positive charge
xcsa in y vdd vss ib_csa d csa

* cr, then lp1 inverting and lp2 following, so out rises
xdiff y d vref vdd vss itune diff
xlp1 vref d n2 vref vref vdd vss itune lp ca_w=15.5u ca_l=15.5u cb_w=15.5u cb_l=15.5u
xlp2 n2 vref n4 vref vref4 vdd vss itune lp ca_w=15.5u ca_l=15.5u cb_w=15.5u cb_l=15.5u

xsf n4 out vdd vss ibias sf
xblh out vrefo d vdd vss vbn ibias blh
.ends latis
