* akaveil bias and rails at wake
.include spice/akaveil_macro.spice

* macro first, so that it reads the same die as the macro bench
xmacro vdda vddd 0 EN ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 PRE STROBE BIT0 BIT1 BIT2 BIT3 BIT4 BIT5 BIT6 BIT7 BIT8 BIT9 BIT10 BIT11 BIT12 BIT13 BIT14 BIT15 akaveil_macro

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* wake at 200 ns with PRE held high and rows off, as in the wake wait
ven en_drive 0 pwl(0 0 200n 0 201n {vdd})
ren en_drive EN 1k
vpre pre_drive 0 {vdd}
rpre pre_drive PRE 1k
vstrobe STROBE 0 0
vrow0 ROW0 0 0
vrow1 ROW1 0 0
vrow2 ROW2 0 0
vrow3 ROW3 0 0
vrow4 ROW4 0 0
vrow5 ROW5 0 0
vrow6 ROW6 0 0
vrow7 ROW7 0 0
vrow8 ROW8 0 0
vrow9 ROW9 0 0
vrow10 ROW10 0 0
vrow11 ROW11 0 0
vrow12 ROW12 0 0
vrow13 ROW13 0 0
vrow14 ROW14 0 0
vrow15 ROW15 0 0
cload0 BIT0 0 5f
cload1 BIT1 0 5f
cload2 BIT2 0 5f
cload3 BIT3 0 5f
cload4 BIT4 0 5f
cload5 BIT5 0 5f
cload6 BIT6 0 5f
cload7 BIT7 0 5f
cload8 BIT8 0 5f
cload9 BIT9 0 5f
cload10 BIT10 0 5f
cload11 BIT11 0 5f
cload12 BIT12 0 5f
cload13 BIT13 0 5f
cload14 BIT14 0 5f
cload15 BIT15 0 5f

.options klu
.control
set num_threads=1
save v(xmacro.vbias) v(xmacro.vbleed) v(xmacro.vmid) v(xmacro.vnw) v(xmacro.vpw) v(xmacro.xcol0.vvdd) v(xmacro.xcol1.vvdd) v(xmacro.xcol2.vvdd) v(xmacro.xcol3.vvdd) v(xmacro.xcol4.vvdd) v(xmacro.xcol5.vvdd) v(xmacro.xcol6.vvdd) v(xmacro.xcol7.vvdd) v(xmacro.xcol8.vvdd) v(xmacro.xcol9.vvdd) v(xmacro.xcol10.vvdd) v(xmacro.xcol11.vvdd) v(xmacro.xcol12.vvdd) v(xmacro.xcol13.vvdd) v(xmacro.xcol14.vvdd) v(xmacro.xcol15.vvdd)
tran 5n 6u

* overshoot past the final value and the last exit from a 1% band, after EN
foreach node xmacro.vbias xmacro.vbleed xmacro.vmid xmacro.vnw xmacro.vpw xmacro.xcol0.vvdd xmacro.xcol1.vvdd xmacro.xcol2.vvdd xmacro.xcol3.vvdd xmacro.xcol4.vvdd xmacro.xcol5.vvdd xmacro.xcol6.vvdd xmacro.xcol7.vvdd xmacro.xcol8.vvdd xmacro.xcol9.vvdd xmacro.xcol10.vvdd xmacro.xcol11.vvdd xmacro.xcol12.vvdd xmacro.xcol13.vvdd xmacro.xcol14.vvdd xmacro.xcol15.vvdd
  meas tran final find v($node) at=5.9u
  meas tran peak max v($node) from=200n to=5.9u
  * Clamp at zero, because the sampled peak can fall a few uV short of the
  * interpolated final value on a rail that rises without overshoot.
  let overshoot = ((peak - final) gt 0) * abs(peak - final) * 1e3
  let band = abs(v($node) - final) gt 0.01 * abs(final)
  let late = vecmax(band * (time - 200n)) * 1e6
  echo "rail_overshoot_mv = $&overshoot"
  echo "rail_settle_us = $&late"
end
.endc
.end
