cd /work/main && bash -e -o pipefail -c 'env | grep SIGNOFF > /tmp/probe/env.txt; cp $SIGNOFF_HEADER /tmp/probe/header.sp; cp $SIGNOFF_NETLIST /tmp/probe/netlist.sp; echo '"'"'x = 1'"'"''
