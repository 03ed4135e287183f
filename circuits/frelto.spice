* Frelto top: two-speed class-AB buffer
.include frelto_bias.spice
.include frelto_fc.spice
.include frelto_abctl.spice
.include frelto_out.spice
.include frelto_comp.spice
.include frelto_clamp.spice
.include frelto_chop.spice
.include frelto_commutator.spice

.subckt frelto VDD VSS INP INN OUT IREF MODE CHOP
xbias  VDD VSS IREF MODE NBIAS NSINK NCAS PBIAS PCAS VBP VBN MODE_F MODE_S BIAS_PRESENT frelto_bias
xchop  VDD VSS CHOP NBIAS PHI_A PHI_B PHI_AN PHI_BN               frelto_chop
xfc    VDD VSS INP INN GP GN XL YL NSINK NCAS PBIAS PCAS PHI_A PHI_B PHI_AN PHI_BN frelto_fc
xab    VDD VSS GP GN XL YL VBP VBN                               frelto_abctl
xout   VDD VSS GP GN OUT                                         frelto_out
xcomp  VDD VSS OUT GP GN MODE_F MODE_S                           frelto_comp
xclamp VDD VSS IREF NBIAS VBP VBN GP GN BIAS_PRESENT            frelto_clamp

* ESTIMATED WIRE LOAD
* 5 fF plus 0.1 fF per um of expected route. The schematic runs keep these; the LVS source in build/lvs/ drops
* them, and the extracted netlist carries the drawn wiring instead.
xwire_gp    GP    VSS cparasitic c=25f
xwire_gn    GN    VSS cparasitic c=25f
xwire_out   OUT   VSS cparasitic c=25f
xwire_xl    XL    VSS cparasitic c=15f
xwire_yl    YL    VSS cparasitic c=15f
xwire_iref  IREF  VSS cparasitic c=10f
xwire_nbias NBIAS VSS cparasitic c=35f
xwire_nsink NSINK VSS cparasitic c=25f
xwire_ncas  NCAS  VSS cparasitic c=30f
xwire_pbias PBIAS VSS cparasitic c=25f
xwire_pcas  PCAS  VSS cparasitic c=30f
xwire_vbp   VBP   VSS cparasitic c=10f
xwire_vbn   VBN   VSS cparasitic c=10f
xwire_inp   INP   VSS cparasitic c=10f
xwire_inn   INN   VSS cparasitic c=10f
xwire_mode_f MODE_F VSS cparasitic c=20f
xwire_mode_s MODE_S VSS cparasitic c=25f
xwire_bias_present BIAS_PRESENT VSS cparasitic c=10f
xwire_phi_a  PHI_A  VSS cparasitic c=30f
xwire_phi_b  PHI_B  VSS cparasitic c=30f
xwire_phi_an PHI_AN VSS cparasitic c=25f
xwire_phi_bn PHI_BN VSS cparasitic c=25f
.ends frelto
