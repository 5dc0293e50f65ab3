# ------------------------------------------------------------------
# ngspice_fake.sh   stand-in for ngspice with the sequence figures
# ------------------------------------------------------------------
# sh ngspice_fake.sh MODE -b DECK
# good prints every figure of sequence.sp, right at 1.2 V. The other
# modes spoil one thing: silent, garbled, nan, missing, error, status,
# and hung, which waits 30 s before it prints anything.

mode=$1

case $mode in
    silent) exit 0 ;;
    hung)   sleep 30 ;;
esac

for step in 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24; do
    case $step in
        1[2-9]|2[0-2]) volts=0.000000e+00 ;;
        *)             volts=1.200000e+00 ;;
    esac
    for part in q lo hi; do
        name=s${step}_$part
        case $mode:$name in
            garbled:s05_lo) echo "$name              =  1.2e+0x"; continue ;;
            nan:s14_q)      echo "$name              =  nan"; continue ;;
            missing:s17_hi) continue ;;
        esac
        echo "$name              =  $volts"
    done
done

case $mode in
    error)  echo "Error: measure  s09_q  : out of interval" ;;
    status) exit 3 ;;
esac
exit 0
