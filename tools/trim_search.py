import os
for k,v in sorted(os.environ.items()):
    if k.startswith("SIGNOFF"): print("#", k, v)
for k in ("SIGNOFF_HEADER","SIGNOFF_NETLIST"):
    p=os.environ.get(k)
    if p and os.path.exists(p):
        print("#####", k); print(open(p).read()[:3000])
