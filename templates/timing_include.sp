.include "@FILE@"
