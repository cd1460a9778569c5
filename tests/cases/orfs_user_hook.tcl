puts "orfs_user_hook: [llength [[ord::get_db_block] getInsts]] instances before detailed routing"
