import os
import subprocess

from rfmeasure import MeasureError


def spiceinit(folder, root):
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {os.path.join(pdk, name)}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def bench_deck(root, name, extra=""):
    """A bench deck with this run's models, cells and supply, and extra netlist lines."""
    with open(os.path.join(root, "benches", name)) as handle:
        title, body = handle.read().split("\n", 1)
    return (f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f".param vdd={os.environ['SIGNOFF_VDD']}\n{extra}{body}")


def with_params(text, params):
    """A deck with .param lines for its parameters just before its .end; ngspice keeps the last
    value a parameter is given, so these override the deck's own."""
    body = text.rstrip()
    if not body.lower().endswith("\n.end"):
        raise MeasureError("the deck does not end with .end")
    lines = "".join(f".param {name}={value}\n" for name, value in params.items())
    return f"{body[:-len('.end')]}{lines}.end\n"


def run_ngspice(folder, name, text, outputs, seconds=1800):
    """Runs one deck; fails unless ngspice exits cleanly, in time, and writes each output afresh."""
    path = os.path.join(folder, name)
    outputs = [os.path.join(folder, output) for output in outputs]
    for output in outputs:
        if os.path.exists(output):
            os.remove(output)
    with open(path, "w") as handle:
        handle.write(text)
    log = path.replace(".sp", ".log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=seconds)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"ngspice took over {seconds} s on {name}, see {log}") from None
    with open(log) as handle:
        text = handle.read()
    trouble = [word for word in ("Timestep too small", "Simulation interrupted", "aborted") if word in text]
    missing = [output for output in outputs if not os.path.isfile(output)]
    if result.returncode != 0 or trouble or missing:
        reason = ", ".join(trouble) or (f"exit {result.returncode}" if result.returncode else f"no {missing[0]}")
        raise MeasureError(f"ngspice failed on {name} ({reason}), see {log}")
