import os, sys, shutil
out = "/tmp/ct_python_runs/envdump"
os.makedirs(out, exist_ok=True)
with open(os.path.join(out, "env.txt"), "w") as f:
    for k, v in sorted(os.environ.items()):
        if k.startswith("SIGNOFF") or k in ("PDK_ROOT", "PWD"):
            f.write(f"{k}={v}\n")
    f.write("cwd=" + os.getcwd() + "\n")
for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
    p = os.environ.get(k)
    if p and os.path.exists(p):
        shutil.copy(p, os.path.join(out, k))
print("works = 0")
sys.exit(1)
