ring core released from a held start
.param itail=120u
.param start=0
.param dac=0
.param trim=16
.param trel=3n
.param tm={trel+3n}
.param tstop=20n
.param th={vdd/2}

.include benches/ring_fixture.sp

.save v(tapp0) v(tapn0) v(tapp1) v(tapn1) v(tapp2) v(tapn2) v(tapp3) v(tapn3)
.save v(xdut.p0) v(xdut.n0) v(xdut.p1) v(xdut.n1) v(xdut.p2) v(xdut.n2) v(xdut.p3) v(xdut.n3) v(xdut.p4) v(xdut.n4)
.save v(xdut.p5) v(xdut.n5) v(xdut.p7)
.save v(xdut.xs0.tail)
.tran 20p {tstop}

* period from tap 0, after the first lap has settled
.meas tran rp0 when v(tapp0)={th} rise=1 td={tm}
.meas tran rp0c when v(tapp0)={th} rise=3 td={tm}
.meas tran per param='(rp0c-rp0)/2'
.meas tran stage_delay_ps param='1e12*per/16'

* rising edges of every tap output as phases after tapp0
.meas tran rp1 when v(tapp1)={th} rise=1 td={tm}
.meas tran rp2 when v(tapp2)={th} rise=1 td={tm}
.meas tran rp3 when v(tapp3)={th} rise=1 td={tm}
.meas tran rn0 when v(tapn0)={th} rise=1 td={tm}
.meas tran rn1 when v(tapn1)={th} rise=1 td={tm}
.meas tran rn2 when v(tapn2)={th} rise=1 td={tm}
.meas tran rn3 when v(tapn3)={th} rise=1 td={tm}
.meas tran ph1 param='(rp1-rp0) - per*floor((rp1-rp0)/per)'
.meas tran ph2 param='(rp2-rp0) - per*floor((rp2-rp0)/per)'
.meas tran ph3 param='(rp3-rp0) - per*floor((rp3-rp0)/per)'
.meas tran ph4 param='(rn0-rp0) - per*floor((rn0-rp0)/per)'
.meas tran ph5 param='(rn1-rp0) - per*floor((rn1-rp0)/per)'
.meas tran ph6 param='(rn2-rp0) - per*floor((rn2-rp0)/per)'
.meas tran ph7 param='(rn3-rp0) - per*floor((rn3-rp0)/per)'
.meas tran tap_spread_ps param='1e12*max(max(max(abs(ph1-per/8), abs(ph2-ph1-per/8)), max(abs(ph3-ph2-per/8), abs(ph4-ph3-per/8))), max(max(abs(ph5-ph4-per/8), abs(ph6-ph5-per/8)), max(abs(ph7-ph6-per/8), abs(per-ph7-per/8))))'

* The counters use only rising edges, so dcd is the error of the tapp to tapn rising-edge interval against half a period.
.meas tran dcd_ps param='1e12*max(max(abs(ph4-per/2), abs(ph5-ph1-per/2)), max(abs(ph6-ph2-per/2), abs(ph7-ph3-per/2)))'

* tapp high time against half a period
.meas tran fp0 when v(tapp0)={th} fall=1 td={tm}
.meas tran fp1 when v(tapp1)={th} fall=1 td={tm}
.meas tran fp2 when v(tapp2)={th} fall=1 td={tm}
.meas tran fp3 when v(tapp3)={th} fall=1 td={tm}
.meas tran hi0 param='(fp0-rp0) - per*floor((fp0-rp0)/per)'
.meas tran hi1 param='(fp1-rp1) - per*floor((fp1-rp1)/per)'
.meas tran hi2 param='(fp2-rp2) - per*floor((fp2-rp2)/per)'
.meas tran hi3 param='(fp3-rp3) - per*floor((fp3-rp3)/per)'
.meas tran tapp_dcd_ps param='1e12*max(max(abs(hi0-per/2), abs(hi1-per/2)), max(abs(hi2-per/2), abs(hi3-per/2)))'

* first edge after release
.meas tran ep0 when v(tapp0)={th} rise=1 td={trel}
.meas tran ep1 when v(tapp1)={th} rise=1 td={trel}
.meas tran ep2 when v(tapp2)={th} rise=1 td={trel}
.meas tran ep3 when v(tapp3)={th} rise=1 td={trel}
.meas tran en0 when v(tapn0)={th} rise=1 td={trel}
.meas tran en1 when v(tapn1)={th} rise=1 td={trel}
.meas tran en2 when v(tapn2)={th} rise=1 td={trel}
.meas tran en3 when v(tapn3)={th} rise=1 td={trel}
.meas tran first0 param='min(ep0, en0)'
.meas tran first1 param='min(ep1, en1)'
.meas tran first2 param='min(ep2, en2)'
.meas tran first3 param='min(ep3, en3)'
.meas tran firsts param='start==0 ? first0 : start==1 ? first1 : first2'
.meas tran polarity_errors param='((0>=start) != (ep0<en0)) + ((1>=start) != (ep1<en1)) + ((2>=start) != (ep2<en2)) + ((3>=start) != (ep3<en3))'
.meas tran order_errors param='(first0<firsts) + (first1<firsts) + (first2<firsts) + (first3<firsts)'
.meas tran first_edge_errors param='polarity_errors + order_errors'
.meas tran release_delay_ps param='1e12*(firsts-trel)'

* held stage against the normal low level three stages on
.meas tran heldp0 find v(xdut.p0) at={trel}
.meas tran heldn0 find v(xdut.n0) at={trel}
.meas tran heldp2 find v(xdut.p2) at={trel}
.meas tran heldn2 find v(xdut.n2) at={trel}
.meas tran heldp3 find v(xdut.p3) at={trel}
.meas tran heldp4 find v(xdut.p4) at={trel}
.meas tran heldn4 find v(xdut.n4) at={trel}
.meas tran heldp5 find v(xdut.p5) at={trel}
.meas tran heldp7 find v(xdut.p7) at={trel}
.meas tran held_diff_mv param='1000*(start==0 ? heldn0-heldp0 : start==1 ? heldn2-heldp2 : heldn4-heldp4)'
.meas tran held_low_error_mv param='1000*(start==0 ? heldp0-heldp3 : start==1 ? heldp2-heldp5 : heldp4-heldp7)'

* the start tap's stage, one on from the held stage, as its converter reads it in hold
.meas tran heldp1 find v(xdut.p1) at={trel}
.meas tran heldn1 find v(xdut.n1) at={trel}
.meas tran heldn3 find v(xdut.n3) at={trel}
.meas tran heldn5 find v(xdut.n5) at={trel}
.meas tran held_tap_diff_mv param='1000*(start==0 ? heldn1-heldp1 : start==1 ? heldn3-heldp3 : heldn5-heldp5)'

* running levels of stage 0
.meas tran p0max max v(xdut.p0) from={tm} to={tstop}
.meas tran p0min min v(xdut.p0) from={tm} to={tstop}
.meas tran swing_mv param='1000*(p0max-p0min)'
.meas tran common_mode_mv param='500*(p0max+p0min)'
.meas tran tail0min min v(xdut.xs0.tail) from={tm} to={tstop}
.meas tran tail0avg avg v(xdut.xs0.tail) from={tm} to={tstop}
.meas tran tail_min_mv param='1000*tail0min'
.meas tran tail_avg_mv param='1000*tail0avg'
.end
