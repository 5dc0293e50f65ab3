# ------------------------------------------------------------------
# char_ngspice_fake.sh   stand-in for an ngspice -p session
# ------------------------------------------------------------------
# sh char_ngspice_fake.sh NAME=VALUE ...
# meas and print answer with the given value. A value of failed prints
# ngspice's failed-measure lines, garbled prints a broken number, and a
# name not given prints nothing. tran=end stops the program at the
# first tran, tran=abort prints a timestep failure and tran=silent
# stops reading and answering at the first tran, as a hung ngspice
# does, and ends 20 s later. A value of the form FIRST/SECOND gives
# FIRST after the first tran and SECOND after every later one.

set -f
given="$*"
runs=0

lookup() {
    for pair in $given; do
        case $pair in
            "$1="*)
                value=${pair#*=}
                case $value in
                    */*) if [ $runs -le 1 ]; then echo "${value%%/*}"; else echo "${value#*/}"; fi ;;
                    *)   echo "$value" ;;
                esac
                return ;;
        esac
    done
}

answer() {
    value=$(lookup "$1")
    case $value in
        "")      ;;
        failed)  echo "Error: measure  $1  when(WHEN) : out of interval"
                 echo " $2 failed!" ;;
        garbled) echo "$1                  =  2.49859x7e-09" ;;
        *)       echo "$1                  =  $value" ;;
    esac
}

while IFS= read -r line; do
    set -- $line
    case $1 in
        quit) exit 0 ;;
        echo) echo "$2" ;;
        tran)
            runs=$((runs + 1))
            case $(lookup tran) in
                end)   echo "Initial Transient Solution"; exit 0 ;;
                abort) echo "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22"
                       echo "tran simulation(s) aborted" ;;
                silent) exec sleep 20 ;;
            esac ;;
        meas)  answer "$3" "$line" ;;
        print) answer "$2" "$line" ;;
    esac
done
