#!/usr/bin/env bash
# Rewrite the converter-2 wiring fault against the current core netlist
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
mkdir -p "$work/a/cells" "$work/b/cells"
cp cells/tap_core.spice "$work/a/cells/"
sed -e 's/^\(XMC2a[1-4]\) pn g2 xa2/\1 pp g2 xa2/' \
    -e 's/^\(XMC2b[1-4]\) pp g2 xb2/\1 pn g2 xb2/' cells/tap_core.spice > "$work/b/cells/tap_core.spice"
{
  echo "Deliberate test bug: converter 2's cascode drains land on the same mirror inputs as converter 1's,"
  echo "so the two converters add instead of subtracting and the output no longer follows the weight's sign."
  echo "signoff applies it to a copy of the project; the product netlist is never changed."
  echo
  (cd "$work" && diff -u --label a/cells/tap_core.spice --label b/cells/tap_core.spice a/cells/tap_core.spice b/cells/tap_core.spice) || true
} > tests/faults/converter2_drains_swapped.patch
rm -rf "$work"
echo "wrote tests/faults/converter2_drains_swapped.patch"
