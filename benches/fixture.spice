* ==============================================================================
* fixture.spice    Source, controls and mixer load of boltpass
* ==============================================================================

* ------------------------------------------------------------------------------
* Bench parameters
* ------------------------------------------------------------------------------
* A deck sets its own values on .param lines after this include. The enable
* sequence is low until t_enable, high until t_disable, low until t_reenable
* and high after it, so the three times must rise in that order. With
* enabled = 1, en and iref start high, so AC and .noise see the filter on.
* The code moves from code to next_code at t_code, by default beyond every
* run.

.param code        = 8
.param next_code   = 8
.param t_code      = 10
.param enabled     = 0
.param t_enable    = 10n
.param t_disable   = 10
.param t_reenable  = 20
.param iref_on     = 10u
.param tone        = 0
.param f_tone      = 403.5meg
.param kick        = 0
.param t_kick      = 10
.param kick_width  = 1n
.param supply_step = 0
.param t_supply    = 10
.param ctrl_edge   = 200p
.param iref_edge   = 1n

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------

Vdd    vdd        0  DC {vdd} PWL(0 {vdd} {t_supply} {vdd} {t_supply+ctrl_edge} {vdd+supply_step})

* ------------------------------------------------------------------------------
* Differential source, 100 ohm per side around vdd/2
* ------------------------------------------------------------------------------
* Vsig carries the differential EMF for AC and .noise. The source resistors
* are noiseless, so .noise reports the filter's own noise.

Vsig   emf        tone_emf  DC 0 AC 1
Vtone  tone_emf   kick_emf  SIN(0 {tone} {f_tone})
Vkick  kick_emf   0         PULSE(0 {kick} {t_kick} {ctrl_edge} {ctrl_edge} {kick_width-ctrl_edge} 100)
Vcm    cm         0         {vdd/2}
Esp    src_p      cm        emf 0  0.5
Esn    src_n      cm        emf 0 -0.5
Rsp    src_p      inp       100 noisy=0
Rsn    src_n      inn       100 noisy=0

* ------------------------------------------------------------------------------
* Enable and reference
* ------------------------------------------------------------------------------

Ven    en_drive   0  PWL(0 {vdd*enabled} {t_enable} {vdd*enabled} {t_enable+ctrl_edge} {vdd}
+                        {t_disable} {vdd} {t_disable+ctrl_edge} 0
+                        {t_reenable} 0 {t_reenable+ctrl_edge} {vdd})
Ren    en_drive   en    1k
Vbref  ref_supply 0     {vdd}
Iref   ref_supply iref  PWL(0 {iref_on*enabled} {t_enable} {iref_on*enabled} {t_enable+iref_edge} {iref_on}
+                           {t_disable} {iref_on} {t_disable+iref_edge} 0
+                           {t_reenable} 0 {t_reenable+iref_edge} {iref_on})

* ------------------------------------------------------------------------------
* Tuning code
* ------------------------------------------------------------------------------

.func  code_bit(value, bit) {floor(value/2**bit) - 2*floor(value/2**(bit+1))}

Vcode0 code0_drive 0  DC {vdd*code_bit(code, 0)} PWL(0 {vdd*code_bit(code, 0)} {t_code} {vdd*code_bit(code, 0)} {t_code+ctrl_edge} {vdd*code_bit(next_code, 0)})
Vcode1 code1_drive 0  DC {vdd*code_bit(code, 1)} PWL(0 {vdd*code_bit(code, 1)} {t_code} {vdd*code_bit(code, 1)} {t_code+ctrl_edge} {vdd*code_bit(next_code, 1)})
Vcode2 code2_drive 0  DC {vdd*code_bit(code, 2)} PWL(0 {vdd*code_bit(code, 2)} {t_code} {vdd*code_bit(code, 2)} {t_code+ctrl_edge} {vdd*code_bit(next_code, 2)})
Vcode3 code3_drive 0  DC {vdd*code_bit(code, 3)} PWL(0 {vdd*code_bit(code, 3)} {t_code} {vdd*code_bit(code, 3)} {t_code+ctrl_edge} {vdd*code_bit(next_code, 3)})
Rcode0 code0_drive code0  1k
Rcode1 code1_drive code1  1k
Rcode2 code2_drive code2  1k
Rcode3 code3_drive code3  1k

* ------------------------------------------------------------------------------
* Mixer switches, held on, and IF load
* ------------------------------------------------------------------------------

xswp   outp  vdd  ifp  0  sg13_lv_nmos w=10u l=0.13u ng=2
xswn   outn  vdd  ifn  0  sg13_lv_nmos w=10u l=0.13u ng=2
Cifp   ifp   0    200f
Cifn   ifn   0    200f
