* ------------------------------------------------------------------------------
* feedback.sp  main and fast feedback DACs with cancellation wiring
* ------------------------------------------------------------------------------

.subckt feedback mainp mainn fastp fastn d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+ df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6 vbn vbc vbnf vbcf vss

* ------------------------------------------------------------------------------
* Arrays
* ------------------------------------------------------------------------------

* Each cancellation gate takes the opposite data phase of its switch, so cp<k>
* sits on db<k> and cn<k> on d<k>.
xmain   mainp mainn d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6
+       db0 db1 db2 db3 db4 db5 db6 d0 d1 d2 d3 d4 d5 d6 vbn vbc vss dac_main
xfast   fastp fastn df0 df1 df2 df3 df4 df5 df6 dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6
+       dfb0 dfb1 dfb2 dfb3 dfb4 dfb5 dfb6 df0 df1 df2 df3 df4 df5 df6 vbnf vbcf vss dac_fast

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* routes from the quantizer to the arrays
cwd0    d0     vss  3f    $ wire estimate
cwd1    d1     vss  3f    $ wire estimate
cwd2    d2     vss  3f    $ wire estimate
cwd3    d3     vss  3f    $ wire estimate
cwd4    d4     vss  3f    $ wire estimate
cwd5    d5     vss  3f    $ wire estimate
cwd6    d6     vss  3f    $ wire estimate
cwdb0   db0    vss  3f    $ wire estimate
cwdb1   db1    vss  3f    $ wire estimate
cwdb2   db2    vss  3f    $ wire estimate
cwdb3   db3    vss  3f    $ wire estimate
cwdb4   db4    vss  3f    $ wire estimate
cwdb5   db5    vss  3f    $ wire estimate
cwdb6   db6    vss  3f    $ wire estimate
cwdf0   df0    vss  3f    $ wire estimate
cwdf1   df1    vss  3f    $ wire estimate
cwdf2   df2    vss  3f    $ wire estimate
cwdf3   df3    vss  3f    $ wire estimate
cwdf4   df4    vss  3f    $ wire estimate
cwdf5   df5    vss  3f    $ wire estimate
cwdf6   df6    vss  3f    $ wire estimate
cwdfb0  dfb0   vss  3f    $ wire estimate
cwdfb1  dfb1   vss  3f    $ wire estimate
cwdfb2  dfb2   vss  3f    $ wire estimate
cwdfb3  dfb3   vss  3f    $ wire estimate
cwdfb4  dfb4   vss  3f    $ wire estimate
cwdfb5  dfb5   vss  3f    $ wire estimate
cwdfb6  dfb6   vss  3f    $ wire estimate

.ends feedback
