include = "signoff/lna.limits.toml"

[[bench]]
name = "sp"
deck = "benches/sp.sp"

[[bench]]
name = "chain"
deck = "benches/chain.sp"

[[bench]]
name = "bias"
deck = "benches/bias.sp"

[[bench]]
name = "sar_tb"
command = "python3 benches/sar_tb.py"
no_corners = "RTL simulation"

[[spec]]
name = "bias_start"
about = "bias start-up"
figure = "bias.bias_start_ns"
max = 500.0
unit = "ns"

[[spec]]
name = "sar_bench"
about = "failed checks of the SAR bench"
figure = "sar_tb.failures"
max = 0
