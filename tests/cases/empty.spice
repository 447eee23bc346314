* empty include
