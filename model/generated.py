# ============================================================================
# generated.py: write a generated RTL file, or check that it is up to date
# ============================================================================
"""The one main of the RTL generators (gen_ge_icp.py, gen_ge_lms.py): with no
argument the file is written, with --check the run exits 1 if the file is
missing or differs from what its source gives, and with anything else the
generator's usage is printed (exit 2)."""
import sys


def main(argv, out, text, source, script, usage):
    """out: the generated file; text: its expected contents; source and
    script: the file it follows and the generator, named in the message."""
    if argv[1:] == ["--check"]:
        if not out.exists() or out.read_text() != text:
            print(f"{out} differs from {source}: run python3 {script}", file=sys.stderr)
            return 1
        return 0
    if argv[1:]:
        print(usage, file=sys.stderr)
        return 2
    out.write_text(text)
    return 0
