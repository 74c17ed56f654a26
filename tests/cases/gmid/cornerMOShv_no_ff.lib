* Corner library with the tt and ss sections of the HV devices and no ff section
.LIB mos_tt
  .include sg13g2_moshv_mod.lib
.ENDL mos_tt

.LIB mos_ss
  .include sg13g2_moshv_mod.lib
.ENDL mos_ss
