# scratch configuration for the tester's transistor record, outside CI
include = "signoff/pintail.toml"
name = "pintail-record"

[[bench]]
name = "testmode_record"
deck = "benches/testmode_record.sp"
