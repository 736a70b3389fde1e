# navec model
