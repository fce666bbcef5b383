"""Stand-in bench for tests of benches/crossed.py: prints what argv asks, then exits."""
import sys

corner = sys.argv[sys.argv.index("--corner") + 1]
if corner == "crash":
    print("# fake bench failed: no waveform", file=sys.stderr)
    sys.exit(1)
print(f"# fake bench at {corner}")
print("deadzone_ps = 12.5")
print("extra_mv = 3")
s = 0
for k in range(3_000_000):
    s += k
