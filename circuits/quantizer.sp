* ------------------------------------------------------------------------------
* quantizer.sp  seven-comparator flash quantizer on an rppd ladder
* ------------------------------------------------------------------------------

.subckt quantizer inp inn vrefp vrefn ck ckd d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6 t0 t1 t2 t3 t4 t5 t6 vbn vdd vss

* reference ladder, tap j at vrefn + j/14 of the span
xladder  vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 vss ladder

* comparator k trips at (2k - 8)/7 of vrefp - vrefn
xcmp1    inp inn tap1  tap13 ck ckd d0 db0 df0 dfb0 t0 vbn vdd vss comparator
xcmp2    inp inn tap3  tap11 ck ckd d1 db1 df1 dfb1 t1 vbn vdd vss comparator
xcmp3    inp inn tap5  tap9  ck ckd d2 db2 df2 dfb2 t2 vbn vdd vss comparator
xcmp4    inp inn tap7  tap7  ck ckd d3 db3 df3 dfb3 t3 vbn vdd vss comparator
xcmp5    inp inn tap9  tap5  ck ckd d4 db4 df4 dfb4 t4 vbn vdd vss comparator
xcmp6    inp inn tap11 tap3  ck ckd d5 db5 df5 dfb5 t5 vbn vdd vss comparator
xcmp7    inp inn tap13 tap1  ck ckd d6 db6 df6 dfb6 t6 vbn vdd vss comparator

* wire loads
cwinp    inp   vss  5f    $ wire estimate
cwinn    inn   vss  5f    $ wire estimate
cwck     ck    vss  5f    $ wire estimate
cwckd    ckd   vss  5f    $ wire estimate
cwvbn    vbn   vss  3f    $ wire estimate

* taps run beside the comparators
cwtap1   tap1   vss  2f    $ wire estimate
cwtap2   tap2   vss  2f    $ wire estimate
cwtap3   tap3   vss  2f    $ wire estimate
cwtap4   tap4   vss  2f    $ wire estimate
cwtap5   tap5   vss  2f    $ wire estimate
cwtap6   tap6   vss  2f    $ wire estimate
cwtap7   tap7   vss  2f    $ wire estimate
cwtap8   tap8   vss  2f    $ wire estimate
cwtap9   tap9   vss  2f    $ wire estimate
cwtap10  tap10  vss  2f    $ wire estimate
cwtap11  tap11  vss  2f    $ wire estimate
cwtap12  tap12  vss  2f    $ wire estimate
cwtap13  tap13  vss  2f    $ wire estimate

.ends quantizer
