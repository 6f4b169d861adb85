#!/usr/bin/env bash
# Rewrite the planted faults against the current netlists and layout scripts
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Write a patch from the files under $work/a and $work/b
diff_tree() {
  local file
  for file in "$@"; do
    (cd "$work" && diff -u --label "a/$file" --label "b/$file" "a/$file" "b/$file") || true
  done
}

# Converter 2's drains swapped, in the schematic and in the layout alike
mkdir -p "$work/a/cells" "$work/b/cells" "$work/a/layout" "$work/b/layout"
cp cells/tap_core.spice "$work/a/cells/"
cp layout/tap_core.py "$work/a/layout/"
sed -e 's/^\(XMC2a[1-4]\) pn g2 xa2/\1 pp g2 xa2/' \
    -e 's/^\(XMC2b[1-4]\) pp g2 xb2/\1 pn g2 xb2/' cells/tap_core.spice > "$work/b/cells/tap_core.spice"
sed -e 's/^\(    "2a": ("gp", "g2", \)"pn"/\1"pp"/' \
    -e 's/^\(    "2b": ("gn", "g2", \)"pp"/\1"pn"/' layout/tap_core.py > "$work/b/layout/tap_core.py"
cmp -s "$work/a/cells/tap_core.spice" "$work/b/cells/tap_core.spice" && { echo "error: the netlist edit matched nothing" >&2; exit 1; }
cmp -s "$work/a/layout/tap_core.py" "$work/b/layout/tap_core.py" && { echo "error: the layout edit matched nothing" >&2; exit 1; }
{
  echo "Deliberate test bug: converter 2's cascode drains land on the same mirror inputs as converter 1's,"
  echo "so the two converters add instead of subtracting and the output no longer follows the weight's sign."
  echo "The slip is made in the schematic and in the layout script alike, so LVS still matches."
  echo "signoff applies it to a copy of the project; the product netlist and layout are never changed."
  echo "Written by tests/faults/make_patch.sh."
  echo
  diff_tree cells/tap_core.spice layout/tap_core.py
} > tests/faults/converter2_drains_swapped.patch
echo "wrote tests/faults/converter2_drains_swapped.patch"

# One converter-2 cascode unit strapped to the wrong mirror input, in the layout alone
rm -rf "$work/a" "$work/b"
mkdir -p "$work/a/layout" "$work/b/layout"
cp layout/tap_core.py "$work/a/layout/"
python3 - "$work/b/layout/tap_core.py" <<'EOF'
import sys
text = open("layout/tap_core.py").read()
anchor = "                gate, cascode_gate, drain, node = GROUPS[group]\n"
if text.count(anchor) != 1:
    sys.exit("error: the layout anchor matched nothing or more than once")
slip = anchor + ("                if group == \"2a\" and x == columns[4][1]:\n"
                 "                    drain = \"pp\"\n")
open(sys.argv[1], "w").write(text.replace(anchor, slip))
EOF
{
  echo "Deliberate test bug: the drain strap of the first converter-2 unit on the data p side (a 2a column)"
  echo "is stacked on to the pp bus instead of pn, so one cascode of four feeds the wrong mirror input."
  echo "Only the layout script changes, so LVS no longer matches the schematic."
  echo "signoff applies it to a copy of the project; the product layout is never changed."
  echo "Written by tests/faults/make_patch.sh."
  echo
  diff_tree layout/tap_core.py
} > tests/faults/cascode_strap_to_pp.patch
echo "wrote tests/faults/cascode_strap_to_pp.patch"

# One coupling capacitor drawn a tenth of its width, in the schematic and in the layout alike
rm -rf "$work/a" "$work/b"
mkdir -p "$work/a/cells" "$work/b/cells" "$work/a/layout" "$work/b/layout"
cp cells/tap_input.spice "$work/a/cells/"
cp layout/tap_input.py "$work/a/layout/"
sed -e 's/^\(XCinp gp dinp cap_cmim\) w=25.8u l=25.8u/\1 w=2.58u l=25.8u/' cells/tap_input.spice > "$work/b/cells/tap_input.spice"
sed -e 's/^\(        width, length = \)CAP_W, CAP_L$/\1(2.58 if name == "p" else CAP_W), CAP_L/' layout/tap_input.py > "$work/b/layout/tap_input.py"
cmp -s "$work/a/cells/tap_input.spice" "$work/b/cells/tap_input.spice" && { echo "error: the input network edit matched nothing" >&2; exit 1; }
cmp -s "$work/a/layout/tap_input.py" "$work/b/layout/tap_input.py" && { echo "error: the input layout edit matched nothing" >&2; exit 1; }
{
  echo "Deliberate test bug: the width of the data p coupling capacitor is typed as 2.58 um instead of"
  echo "25.8 um, so it holds about 0.1 pF instead of 1 pF and the data p side reaches its triode gates"
  echo "through a divider of about 0.27 instead of 0.8. The model's input divider falls by a third."
  echo "The slip is made in the schematic and in the layout script alike, so LVS still matches."
  echo "signoff applies it to a copy of the project; the product netlist and layout are never changed."
  echo "Written by tests/faults/make_patch.sh."
  echo
  diff_tree cells/tap_input.spice layout/tap_input.py
} > tests/faults/coupling_capacitor_width.patch
echo "wrote tests/faults/coupling_capacitor_width.patch"

# The LMS logic's post tap stepped by the later decision, in the RTL
rm -rf "$work/a" "$work/b"
mkdir -p "$work/a/rtl" "$work/b/rtl"
cp rtl/lms_logic.sv "$work/a/rtl/"
sed -e 's/^\(            post <= step_tap(post, error == \)earlier);/\1later);/' rtl/lms_logic.sv > "$work/b/rtl/lms_logic.sv"
cmp -s "$work/a/rtl/lms_logic.sv" "$work/b/rtl/lms_logic.sv" && { echo "error: the LMS logic edit matched nothing" >&2; exit 1; }
{
  echo "Deliberate test bug: the post tap's accumulator is stepped by e(n) and d(n+1), the pre tap's"
  echo "decision, instead of d(n-1). The post code then moves step for step with the pre code and never"
  echo "adapts to the post cursor. Only the RTL changes, so the model and the logic's bench keep the right rule."
  echo "signoff applies it to a copy of the project; the product RTL is never changed."
  echo "Written by tests/faults/make_patch.sh."
  echo
  diff_tree rtl/lms_logic.sv
} > tests/faults/lms_post_uses_later_bit.patch
echo "wrote tests/faults/lms_post_uses_later_bit.patch"

# The weight DAC's sign-bit switches wired to the wrong outputs, in the schematic and the layout alike
rm -rf "$work/a" "$work/b"
mkdir -p "$work/a/cells" "$work/b/cells" "$work/a/layout" "$work/b/layout"
cp cells/weight_dac.spice "$work/a/cells/"
cp layout/weight_dac.py "$work/a/layout/"
sed -e 's/^XMSP5 wp b5 x5/XMSP5 wn b5 x5/' \
    -e 's/^XMSN5 wn n5 x5/XMSN5 wp n5 x5/' cells/weight_dac.spice > "$work/b/cells/weight_dac.spice"
sed -e 's/^    5: (("wp", "b5"), ("wn", "n5")),$/    5: (("wn", "b5"), ("wp", "n5")),/' layout/weight_dac.py > "$work/b/layout/weight_dac.py"
cmp -s "$work/a/cells/weight_dac.spice" "$work/b/cells/weight_dac.spice" && { echo "error: the DAC netlist edit matched nothing" >&2; exit 1; }
cmp -s "$work/a/layout/weight_dac.py" "$work/b/layout/weight_dac.py" && { echo "error: the DAC layout edit matched nothing" >&2; exit 1; }
{
  echo "Deliberate test bug: the weight DAC's sign-bit switches are wired to the wrong outputs, XMSP5 to wn"
  echo "and XMSN5 to wp, so the 32 units of the sign bit feed wn where they should feed wp and back."
  echo "The slip is made in the schematic and in the layout script alike, so LVS still matches."
  echo "signoff applies it to a copy of the project; the product netlist and layout are never changed."
  echo "Written by tests/faults/make_patch.sh."
  echo
  diff_tree cells/weight_dac.spice layout/weight_dac.py
} > tests/faults/dac_sign_switches_swapped.patch
echo "wrote tests/faults/dac_sign_switches_swapped.patch"

# A hold section's master switches gated by the wrong clock phase
rm -rf "$work/a" "$work/b"
mkdir -p "$work/a/cells" "$work/b/cells"
cp cells/hold_section.spice "$work/a/cells/"
sed -e 's/^\(XMS[PN] in[pn]\) ck /\1 ckb /' \
    -e 's/^\(XMD[PN] hold1[pn]\) ckb /\1 ck /' cells/hold_section.spice > "$work/b/cells/hold_section.spice"
[ "$(diff "$work/a/cells/hold_section.spice" "$work/b/cells/hold_section.spice" | grep -c '^>')" = 4 ] || { echo "error: the hold section edit did not match its four switches" >&2; exit 1; }
{
  echo "Deliberate test bug: the hold section's master switches take ckb and their dummies ck, the two"
  echo "clock phases swapped, so the master tracks while ck is high together with the slave and the"
  echo "section passes its input straight through for half of each period instead of holding it."
  echo "signoff applies it to a copy of the project; the product netlist is never changed."
  echo "Written by tests/faults/make_patch.sh."
  echo
  diff_tree cells/hold_section.spice
} > tests/faults/hold_clock_phases_swapped.patch
echo "wrote tests/faults/hold_clock_phases_swapped.patch"
