read_db $::env(FLOW_RESULTS)/6_final.odb
check_antennas -report_file $::env(FLOW_REPORTS)/antenna.rpt
