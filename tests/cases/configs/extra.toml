[[bench]]
name = "pulse"
deck = "benches/pulse.sp"
