set system_settle 2.5
set system_settle 2.0
