import os, sys
for k, v in sorted(os.environ.items()):
    if k.startswith("SIGNOFF"):
        print(k, "=>", v)
for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
    p = os.environ.get(k)
    if p and os.path.isfile(p):
        print("----", k); print(open(p).read())
sys.exit(1)
