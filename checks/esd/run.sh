#!/usr/bin/env bash
# checks/esd/run.sh MODE LIB:TEMP [options]
# ngspice benches of the ESD cells on their Magic R+C extraction (build/esd/rc/).
#   leak   CORNER CELL   DC leakage of esdsec or ggnmos: supply VDD with PAD (and CORE)
#                        at 0 and VDD, supply 1.1 VDD with them at 0 and 1.1 VDD
#   clamp  CORNER        +5 V and -2 V pad steps (1 ns edges) through 50 ohm:
#                        esdsec + schmitt_2 receiver; ggnmos + esdsec + schmitt_2; ggnmos alone
#                        (waveforms also in $B/esd/run/clamp-LIB-TEMP/clamp.dat: time and
#                        v(s1) v(pad1) v(core1) v(pad2) v(core2) v(pad3) pairs, for the datasheets)
#   delay  CORNER        extra PAD -> receiver output delay and input charge of esdsec
#   models CORNER        bench diode models against the kit's (DC currents)
#   rvalue CORNER        R of esdsec (PAD to CORE, extracted) at this corner
# CORNER is a section of the kit's sky130.lib.spice and a temperature, e.g. ss:125.
# Options: --esdsec NETLIST  use this R+C netlist of esdsec (a planted case)
#          --check max|min    clamp: assert only the CORE peaks (max) or minima (min);
#                             the other quantities are printed as ESD_INFO
# Prints RESULT lines, then ESD_OK / ESD_FAIL lines (bounds: checks/esd/bounds.sh);
# exits 1 on any ESD_FAIL.  Results also go to $B/esd/results/MODE-LIB-TEMP[-CELL].txt.
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$(dirname "$here")")
. "$here/bounds.sh"
B=$(readlink -m "${B:-$root/build}")
mode=$1 corner=$2; shift 2
lib=${corner%%:*} temp=${corner#*:}
cell="" only=""
esdsec_net=$B/esd/rc/uxpadrow__esdsec.spice
while [ $# -gt 0 ]; do
    case $1 in
    --esdsec) esdsec_net=$(readlink -f "$2"); shift 2;;
    --check) only=$2; shift 2;;
    *) cell=$1; shift;;
    esac
done
tag=$mode-$lib-$temp${cell:+-$cell}
[ "$esdsec_net" != "$B/esd/rc/uxpadrow__esdsec.spice" ] && tag=$tag-case
# runs that differ only in --check share nothing: each has its own folder
d=$B/esd/run/$tag${only:+-$only}
rm -rf "$d"; mkdir -p "$d" "$B/esd/results"
res=$B/esd/results/$tag${only:+-$only}.txt
for c in esdsec ggnmos schmitt_2; do
    f=$B/esd/rc/uxpadrow__$c.spice
    [ $c = esdsec ] && f=$esdsec_net
    [ -s "$f" ] || { echo "ESD_FAIL $tag: no R+C netlist $f (run make test or make esd-rc)"; exit 2; }
done
# bench diode models and the netlist preparation (shared with char/: checks/esd/models.sh)
. "$here/models.sh"

# inst NAME NETLIST PIN=net ...: an X line, pins in the order of NETLIST's .subckt
inst() {
    local name=$1 net=$2; shift 2
    local sub ports line p n
    sub=$(awk '/^\.subckt/{print $2; exit}' "$net")
    ports=$(awk '/^\.subckt/{for (i = 3; i <= NF; i++) printf "%s ", $i; exit}' "$net")
    line=$name
    for p in $ports; do
        n=""
        for kv in "$@"; do [ "${kv%%=*}" = "$p" ] && n=${kv#*=}; done
        [ -n "$n" ] || { echo "inst: no net for pin $p of $sub" >&2; exit 2; }
        line="$line $n"
    done
    echo "$line $sub"
}
deck_head() {
    cat <<EOF
* uxpadrow ESD bench: $tag
.lib $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice $lib
.include esd_models.spice
.include esdsec.spice
.include ggnmos.spice
.include schmitt_2.spice
.temp $temp
EOF
}
bench_models "$d/esd_models.spice" || { echo "ESD_FAIL $tag: bench models"; exit 2; }
prep "$esdsec_net" "$d/esdsec.spice"
prep "$B/esd/rc/uxpadrow__ggnmos.spice" "$d/ggnmos.spice"
prep "$B/esd/rc/uxpadrow__schmitt_2.spice" "$d/schmitt_2.spice"
cp "$PDK_ROOT/$PDK/libs.tech/combined/spinit" "$d/.spiceinit"
E=$d/esdsec.spice G=$d/ggnmos.spice R=$d/schmitt_2.spice

# a point list for leak: "vpwr pad" pairs
POINTS="$VDD:0 $VDD:$VDD $VDD_HI:0 $VDD_HI:$VDD_HI"

case $mode in
leak)
    { deck_head
      echo ".option gmin=1e-15"
      echo "vpw vpwr 0 $VDD"
      echo "vpad pad 0 0"
      if [ "$cell" = esdsec ]; then
          echo "vcore core 0 0"
          inst X1 "$E" PAD=pad CORE=core VPWR=vpwr VGND=0
          ISUM="abs(i(vpad))+abs(i(vcore))+abs(i(vpw))+abs(i(vpad)+i(vcore)+i(vpw))"
      elif [ "$cell" = ggnmos ]; then
          inst X1 "$G" PAD=pad VPWR=vpwr VGND=0 VPB=vpwr VNB=0
          ISUM="abs(i(vpad))+abs(i(vpw))+abs(i(vpad)+i(vpw))"
      else echo "usage: run.sh leak CORNER esdsec|ggnmos" >&2; exit 2; fi
      echo ".control"
      for pt in $POINTS; do
          s=${pt%%:*} v=${pt#*:}
          echo "alter vpw dc = $s"
          echo "alter vpad dc = $v"
          [ "$cell" = esdsec ] && echo "alter vcore dc = $v"
          echo "op"
          echo "let it = ($ISUM)/2"
          echo "let ip = i(vpad)"
          echo "echo \"RESULT leak vpwr=$s pad=$v itotal=\$&it ipad=\$&ip\""
      done
      echo ".endc"
      echo ".end"
    } > "$d/bench.spice";;
clamp)
    PWL="pwl(0 0 1n 0 2n 5 41n 5 42n 0 61n 0 62n -2 101n -2)"
    { deck_head
      echo "vpw vpwr 0 $VDD"
      # 1: esdsec with the receiver on CORE
      echo "vs1 s1 0 $PWL"; echo "rs1 s1 pad1 $RSRC"
      inst X1 "$E" PAD=pad1 CORE=core1 VPWR=vpwr VGND=0
      inst X2 "$R" A=core1 X=out1 VGND=0 VPWR=vpwr VPB=vpwr VNB=0
      echo "c1 out1 0 5f"
      # 2: ggnmos at the pad, then esdsec and the receiver
      echo "vs2 s2 0 $PWL"; echo "rs2 s2 pad2 $RSRC"
      inst X3 "$G" PAD=pad2 VPWR=vpwr VGND=0 VPB=vpwr VNB=0
      inst X4 "$E" PAD=pad2 CORE=core2 VPWR=vpwr VGND=0
      inst X5 "$R" A=core2 X=out2 VGND=0 VPWR=vpwr VPB=vpwr VNB=0
      echo "c2 out2 0 5f"
      # 3: ggnmos alone at the pad
      echo "vs3 s3 0 $PWL"; echo "rs3 s3 pad3 $RSRC"
      inst X6 "$G" PAD=pad3 VPWR=vpwr VGND=0 VPB=vpwr VNB=0
      cat <<EOF
.control
tran 20p 101n
wrdata clamp.dat v(s1) v(pad1) v(core1) v(pad2) v(core2) v(pad3)
meas tran core_max max v(core1) from=0 to=42n
meas tran core_min min v(core1) from=61n to=101n
meas tran pad_max max v(pad1) from=0 to=42n
meas tran pad_min min v(pad1) from=61n to=101n
meas tran i_pos min i(vs1) from=0 to=42n
meas tran i_neg max i(vs1) from=61n to=101n
meas tran core_end find v(core1) at=40n
meas tran chain_core_max max v(core2) from=0 to=42n
meas tran chain_core_min min v(core2) from=61n to=101n
meas tran chain_pad_min min v(pad2) from=61n to=101n
meas tran gg_pad_max max v(pad3) from=0 to=42n
meas tran gg_pad_min min v(pad3) from=61n to=101n
meas tran gg_i_pos min i(vs3) from=0 to=42n
meas tran gg_i_neg max i(vs3) from=61n to=101n
EOF
      for m in core_max core_min pad_max pad_min i_pos i_neg core_end chain_core_max chain_core_min chain_pad_min gg_pad_max gg_pad_min gg_i_pos gg_i_neg; do
          echo "echo \"RESULT clamp $m \$&$m\""
      done
      echo ".endc"; echo ".end"
    } > "$d/bench.spice";;
delay)
    PUL="pulse(0 $VDD 1n 100p 100p 20n 40n)"
    { deck_head
      echo "vpw vpwr 0 $VDD"
      echo "vp p 0 $PUL"; echo "rp p pad $RSRC"
      inst X1 "$E" PAD=pad CORE=core VPWR=vpwr VGND=0
      inst X2 "$R" A=core X=out VGND=0 VPWR=vpwr VPB=vpwr VNB=0
      echo "c1 out 0 5f"
      echo "vq q 0 $PUL"; echo "rq q padr $RSRC"
      inst X3 "$R" A=padr X=outr VGND=0 VPWR=vpwr VPB=vpwr VNB=0
      echo "c2 outr 0 5f"
      cat <<EOF
.control
tran 5p 42n
meas tran d_rise trig v(p) val=0.9 rise=1 targ v(out) val=0.9 rise=1
meas tran d_fall trig v(p) val=0.9 fall=1 targ v(out) val=0.9 fall=1
meas tran r_rise trig v(p) val=0.9 rise=1 targ v(outr) val=0.9 rise=1
meas tran r_fall trig v(p) val=0.9 fall=1 targ v(outr) val=0.9 fall=1
meas tran core_rise trig v(p) val=0.9 rise=1 targ v(core) val=0.9 rise=1
meas tran q_with integ i(vp) from=1n to=21n
meas tran q_recv integ i(vq) from=1n to=21n
let extra_rise = d_rise - r_rise
let extra_fall = d_fall - r_fall
let c_with = -q_with/$VDD
let c_recv = -q_recv/$VDD
let c_added = c_with - c_recv
EOF
      for m in d_rise d_fall r_rise r_fall extra_rise extra_fall core_rise c_with c_recv c_added; do
          echo "echo \"RESULT delay $m \$&$m\""
      done
      echo ".endc"; echo ".end"
    } > "$d/bench.spice";;
models)
    # the two diodes of esdsec at their extracted sizes, kit model and bench copy:
    # DC current and small-signal capacitance at the biases they see in the cell
    # (CORE at 0, VDD/2, VDD with VPWR at VDD) and in forward conduction
    pd=$(grep -m1 "uxp_esd_pd2nw" "$E" | grep -o "area=[^ ]* *perim=[^ ]*\|perim=[^ ]* *area=[^ ]*")
    pw=$(grep -m1 "uxp_esd_pw2nd" "$E" | grep -o "area=[^ ]* *perim=[^ ]*\|perim=[^ ]* *area=[^ ]*")
    pwp=$(echo "$pw" | grep -o "perim=[^ ]*" | cut -d= -f2)
    pdp=$(echo "$pd" | grep -o "perim=[^ ]*" | cut -d= -f2)
    { deck_head
      echo ".option gmin=1e-15"
      echo "va1 a1 0 0"; echo "xk1 a1 0 sky130_fd_pr__diode_pd2nw_05v5 $pd"
      echo "vb1 b1 0 0"; echo "xm1 b1 0 uxp_esd_pd2nw $pd"
      echo "va2 a2 0 0"; echo "xk2 a2 0 sky130_fd_pr__diode_pw2nd_05v5 $pw"
      echo "vb2 b2 0 0"; echo "xm2 b2 0 uxp_esd_pw2nd $pw"
      echo ".control"
      half=$(awk -v v=$VDD 'BEGIN{print v/2}')
      # "pd2nw bias:pw2nd bias" pairs: CORE = 0, VDD/2, VDD; then both forward
      for pr in -$VDD:0 -$half:-$half 0:-$VDD 0.5:0.5 0.65:0.65 0.8:0.8; do
          v1=${pr%%:*} v2=${pr#*:}
          echo "alter va1 dc = $v1"; echo "alter vb1 dc = $v1"
          echo "alter va2 dc = $v2"; echo "alter vb2 dc = $v2"
          echo "op"
          echo "let k1 = @d.xk1.dsky130_fd_pr__diode_pd2nw_05v5[id]"
          echo "let m1 = @d.xm1.duxp_esd_pd2nw[id]"
          echo "let s1 = -i(vb1)"
          echo "let ck1 = @d.xk1.dsky130_fd_pr__diode_pd2nw_05v5[cd]"
          echo "let cm1 = @d.xm1.duxp_esd_pd2nw[cd] + @c.xm1.cuxp_esd_pd2nw_sw[capacitance]"
          echo "let k2 = @d.xk2.dsky130_fd_pr__diode_pw2nd_05v5[id]"
          echo "let m2 = @d.xm2.duxp_esd_pw2nd[id]"
          echo "let s2 = -i(vb2)"
          echo "let ck2 = @d.xk2.dsky130_fd_pr__diode_pw2nd_05v5[cd]"
          echo "let cm2 = @d.xm2.duxp_esd_pw2nd[cd] + @c.xm2.cuxp_esd_pw2nd_sw[capacitance]"
          echo "echo \"RESULT models vpd=$v1 vpw=$v2 pd2nw_kit=\$&k1 pd2nw_bench=\$&m1 pd2nw_src=\$&s1 pd2nw_ckit=\$&ck1 pd2nw_cbench=\$&cm1 pw2nd_kit=\$&k2 pw2nd_bench=\$&m2 pw2nd_src=\$&s2 pw2nd_ckit=\$&ck2 pw2nd_cbench=\$&cm2\""
      done
      echo ".endc"; echo ".end"
    } > "$d/bench.spice";;
rvalue)
    { deck_head
      echo ".option gmin=1e-15"
      echo "vpw vpwr 0 $VDD"; echo "vpad pad 0 0.1"; echo "vcore core 0 0"
      inst X1 "$E" PAD=pad CORE=core VPWR=vpwr VGND=0
      cat <<EOF
.control
op
let r = 0.1/abs(i(vpad))
echo "RESULT rvalue r \$&r"
.endc
.end
EOF
    } > "$d/bench.spice";;
*) echo "usage: run.sh leak|clamp|delay|models|rvalue LIB:TEMP [CELL] [--esdsec NETLIST]"; exit 2;;
esac

echo "esd: $tag: ngspice ($lib, $temp C)"
(cd "$d" && ngspice -b bench.spice > ngspice.log 2>&1)
grep "^RESULT" "$d/ngspice.log" | sed "s/^RESULT /RESULT $tag /" | tee "$res"
if grep -qi "timestep too small\|simulation(s) aborted\|no such vector\|Error" "$d/ngspice.log"; then
    echo "ESD_FAIL $tag ngspice did not complete: $(grep -im1 "timestep too small\|aborted\|no such vector\|Error" "$d/ngspice.log")"
    exit 1
fi
[ -s "$res" ] || { echo "ESD_FAIL $tag no results: see $d/ngspice.log"; exit 1; }
exec tclsh "$here/verdict.tcl" "$here/bounds.sh" "$res" $only
