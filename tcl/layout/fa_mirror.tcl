proc vusa::fa::mirror {d} {}
