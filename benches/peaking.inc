* closed-loop peaking of the complex vector closed in the current ac plot, over its first point
let closed_db = db(closed)
let peaking_db = vecmax(closed_db) - closed_db[0]
echo "peaking_db = $&peaking_db"
