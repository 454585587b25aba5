# Sign-off corners in the order of the locked limits (tests/test_logic_bench.py ties the two)
CORNERS = ("tt", "slow", "fast", "slow_high", "fast_low")
