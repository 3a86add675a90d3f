read_db $::env(ROUTED_ODB)
write_cdl -masters $::env(KIT_SPICE) $::env(CDL_OUTPUT)
