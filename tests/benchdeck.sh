# tests/benchdeck.sh: sourced by the bench tests (tests/test_*bench.sh); its compares are
# tested in tests/test_pairbench.sh.
# kit_header SEED [MISMATCH]: the lines that put the kit's tt models, 27 C and vdd = 1.2 V in
# front of a deck, as signoff does for its tt corner; mismatch on (MISMATCH 1, the default) with
# the seed given, or off (0).
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
KIT_COMBINED=$PDK_ROOT/sky130A/libs.tech/combined
kit_header() {
    echo ".param MC_MM_SWITCH=${2:-1} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    local f
    for f in continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice \
             continuous/parameters_cap_nom.spice continuous/models_global.spice continuous/models_fet.spice \
             continuous/models_capacitors.spice corners/tt.spice; do
        echo ".include $KIT_COMBINED/$f"
    done
    echo ".option seed=$1"
    echo ".temp 27"
    echo ".param vdd=1.2"
}

# near A B TOL: |A - B| <= TOL
near() { awk -v a="$1" -v b="$2" -v t="$3" 'BEGIN { d = a - b; if (d < 0) d = -d; exit !(d <= t) }'; }
# inside X LO HI: LO <= X <= HI
inside() { awk -v x="$1" -v lo="$2" -v hi="$3" 'BEGIN { exit !(x >= lo && x <= hi) }'; }
# number X: X parses as a decimal number
number() { [[ $1 =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]]; }
