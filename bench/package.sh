# ---------------------------------------------------------------------------
# package.sh           constants of the logic's package, read by benches
# ---------------------------------------------------------------------------
# package_constant NAME: prints the value of "localparam int NAME = N;" in
# rtl/kinphase_pkg.sv, and fails with a message when the package has none.

package_constant() {
    local package value
    package=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)/rtl/kinphase_pkg.sv
    value=$(sed -n "s/^ *localparam int *$1 *= *\([0-9]*\);.*/\1/p" "$package")
    [ -n "$value" ] || { echo "$(basename "$0"): $1 missing from rtl/kinphase_pkg.sv" >&2; return 1; }
    echo "$value"
}
