* Core in its power domains as in the macro, with recover low, where rds_recover holds the encoder's hold low

.include $ROOT/benches/core_domains.inc

Xhold_tie hold vdd_sw 0 sg13g2_tielo
