.subckt comparator vdd vss inp inn clk q qb

* clocked tail
xtail tail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* input pair
* each input device is two halves for a cross-quad layout, so that kickback stays common mode
xinputp1 drainp inp tail vss sg13_lv_nmos w=1u l=0.3u
xinputp2 drainp inp tail vss sg13_lv_nmos w=1u l=0.3u
xinputn1 drainn inn tail vss sg13_lv_nmos w=1u l=0.3u
xinputn2 drainn inn tail vss sg13_lv_nmos w=1u l=0.3u

* cross-coupled latch
xlatchnp latchp latchn drainp vss sg13_lv_nmos w=1u l=0.13u
xlatchnn latchn latchp drainn vss sg13_lv_nmos w=1u l=0.13u
xlatchpp latchp latchn vdd vdd sg13_lv_pmos w=1u l=0.13u
xlatchpn latchn latchp vdd vdd sg13_lv_pmos w=1u l=0.13u

* reset
xresetlp latchp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xresetln latchn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xresetdp drainp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xresetdn drainn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output buffers
* buffer the latch before the set-reset gates: their input load depends on the stored state, and unbuffered it gave more than 1 mV of hysteresis
xbufferp1 bufferp latchp vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuffern1 bufferp latchp vss vss sg13_lv_nmos w=0.5u l=0.13u
xbufferp2 setb bufferp vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuffern2 setb bufferp vss vss sg13_lv_nmos w=0.5u l=0.13u
xbufferp3 buffern latchn vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuffern3 buffern latchn vss vss sg13_lv_nmos w=0.5u l=0.13u
xbufferp4 resetb buffern vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuffern4 resetb buffern vss vss sg13_lv_nmos w=0.5u l=0.13u

* set-reset latch
* latchp falls when inp is above inn, which sets q
xqpull1 q setb vdd vdd sg13_lv_pmos w=1u l=0.13u
xqpull2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xqsink1 q setb qmid vss sg13_lv_nmos w=1u l=0.13u
xqsink2 qmid qb vss vss sg13_lv_nmos w=1u l=0.13u
xqbpull1 qb resetb vdd vdd sg13_lv_pmos w=1u l=0.13u
xqbpull2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xqbsink1 qb resetb qbmid vss sg13_lv_nmos w=1u l=0.13u
xqbsink2 qbmid q vss vss sg13_lv_nmos w=1u l=0.13u

* wire load estimates
xwtail tail vss cparasitic c=2f
xwdrainp drainp vss cparasitic c=1f
xwdrainn drainn vss cparasitic c=1f
xwlatchp latchp vss cparasitic c=2f
xwlatchn latchn vss cparasitic c=2f
xwbufferp bufferp vss cparasitic c=1f
xwbuffern buffern vss cparasitic c=1f
xwsetb setb vss cparasitic c=1f
xwresetb resetb vss cparasitic c=1f
xwqmid qmid vss cparasitic c=0.5f
xwqbmid qbmid vss cparasitic c=0.5f

.ends comparator
