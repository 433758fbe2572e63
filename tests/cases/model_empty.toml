# neither a stage nor a chain
